"""The first check on a file that should be a GDS stream."""

import pathlib

GDS_HEADER = b"\x00\x06\x00\x02"


class Unreadable(Exception):
    pass


def check_stream(path):
    """Raise Unreadable unless path is a file that starts as a GDS stream."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise Unreadable("file not found")
    try:
        with path.open("rb") as stream:
            header = stream.read(4)
    except OSError as error:
        raise Unreadable(f"cannot open ({error.strerror})") from None
    if header != GDS_HEADER:
        raise Unreadable("not a GDS stream")
