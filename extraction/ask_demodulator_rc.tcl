# RC extraction of the demodulator's signal nets for make rc, run by Magic in build/rc.
# Reads ../gds/ask_demodulator.gds and writes ask_demodulator.spice: every net but vdd and vss
# with its wire resistance, vdd and vss with their capacitance alone, ports in the schematic's
# order. The last line of the log is RC EXTRACTED only when every step ran.
crashbackups stop
drc off
if {[catch {
    gds read ../gds/ask_demodulator.gds
    if {[cellname list exists ask_demodulator] eq 0} { error "the GDS holds no cell ask_demodulator" }

    # resistance extraction needs a flat cell, which takes the name of the subcircuit
    cellname rename ask_demodulator ask_demodulator_drawn
    load ask_demodulator_drawn
    select top cell
    expand
    flatten ask_demodulator
    load ask_demodulator
    select top cell

    # the six ports in the schematic's order; hold and cmp stay labelled inner nets
    port makeall
    foreach net {hold cmp} {
        findlabel $net
        select area label
        port remove
    }
    set index 1
    foreach net {vdd vss ask ref ibias out} {
        findlabel $net
        select area label
        port index $index
        incr index
    }

    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extract all

    # the supplies carry microamperes, so their meshes (most of the resistors of a full
    # extraction) are left as nodes
    extresist ignore vdd
    extresist ignore vss
    extresist all
    ext2spice extresist on
    ext2spice -o ask_demodulator.spice
} problem]} {
    puts "RC FAILED: $problem"
} else {
    puts "RC EXTRACTED"
}
quit -noprompt
