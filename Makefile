SHELL := /bin/bash

VENV := .venv
PYTHON := $(VENV)/bin/python
HOST_PATH := $(subst $(CURDIR)/$(VENV)/bin:,,$(PATH))

# the post scripts of the benches call python3 -m receivercells, so the venv must come first
export PATH := $(CURDIR)/$(VENV)/bin:$(HOST_PATH)
export OMP_NUM_THREADS := 1

# primitives first, because every block is built from them
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_CONFIGS := $(filter signoff/primitives.toml,$(CONFIGS)) $(filter-out signoff/primitives.toml,$(CONFIGS))

.PHONY: all venv build netlist pictures gmid sizes crossings mc offset-margin i1-mismatch prbs weak-mirror rc schematic-run figures pytest ring-check ring-check-built signoff signoff-configs test pending clean

all: build

# environment
venv: $(VENV)/.installed
	@:

# an existing venv is kept, and only one whose python no longer starts is made anew
$(VENV)/.installed: pyproject.toml
	$(PYTHON) -c '' 2>/dev/null || PATH="$(HOST_PATH)" python3 -m venv --clear $(VENV)
	$(VENV)/bin/pip install -e '.[test]'
	touch $@

# layouts
build: venv netlist
	$(PYTHON) -m receivercells.build

# demodulator netlist from the schematics, one file that holds every subcircuit, and the
# comparator's own from its schematic alone, for its sign-off as a cell
NETLIST := build/netlist/ask_demodulator.spice
COMPARATOR_NETLIST := build/netlist/comparator.spice

# xschem can exit 1 without a netlist when HOME has no .xschem folder, and runs started in the
# same second can cut a hierarchical netlist short unless undo is kept in memory; each netlist is
# written beside its place and renamed, so that a simulation reading it never sees half a file
define xschem_netlist
	@rm -f $(2).new
	xschem -n -s -q -x --rcfile schematic/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(dir $(2)) -N $(notdir $(2)).new $(1) || { rm -f $(2) $(2).new; exit 1; }
	@for cell in $(3); do \
		awk -v cell=$$cell '$$1 == ".subckt" && $$2 == cell { inside = 1; next } \
			inside && $$1 == ".ends" { closed = 1; exit } \
			inside && /^[A-Za-z]/ { devices++ } \
			END { exit !(closed && devices) }' $(2).new 2>/dev/null || \
		{ echo "netlist: subcircuit $$cell is missing, empty or cut short in $(2).new" >&2; rm -f $(2) $(2).new; exit 1; }; \
	done
	@mv -f $(2).new $(2)
endef

netlist:
	@test -d "$$PDK_ROOT/sky130A/libs.tech/xschem" || { echo "netlist: no \$$PDK_ROOT/sky130A/libs.tech/xschem (PDK_ROOT='$$PDK_ROOT')" >&2; exit 1; }
	@mkdir -p $(dir $(NETLIST)) "$$HOME/.xschem"
	$(call xschem_netlist,schematic/ask_demodulator.sch,$(NETLIST),ask_demodulator comparator)
	$(call xschem_netlist,schematic/comparator.sch,$(COMPARATOR_NETLIST),comparator)

# pictures of the layouts for the reference manual, from a fresh build so that no picture
# of a cell that has left the library survives
pictures: venv
	rm -rf build/gds doc/pictures
	$(PYTHON) -m receivercells.build
	$(PYTHON) -m receivercells.pictures --out doc/pictures build/gds/*.gds

# gm/ID tables of both devices at every corner and temperature
gmid: venv
	$(PYTHON) -m receivercells.gmid.sweep --out build/gmid

# demodulator sizes from the tables, with the design budget printed
sizes: gmid
	$(PYTHON) -m receivercells.gmid.sizing --doc doc/generated --run "make sizes, $$(date +%F)"

# tran and ripple at the crossings of the operating ranges, outside ci, into doc/reports/crossings.rst
crossings: venv netlist
	$(STUDY_LAYOUT)
	$(PYTHON) -m receivercells.studies.crossings $(STUDY_CORES)

# studies outside ci, each into its report in doc/reports; CORES=n shares the machine
RUNS ?= 200
SEED ?= 1
STUDY_CORES = $(if $(CORES),--cores $(CORES))

# crossings, offset-margin and prbs simulate the demodulator extracted from its layout
STUDY_LAYOUT = $(PYTHON) -m receivercells.build ask_demodulator comparator

# offset over more samples, a draw of its own for each seed
mc: venv netlist
	$(PYTHON) -m receivercells.studies.mc --runs $(RUNS) --seed $(SEED) $(STUDY_CORES)

# tran and ripple with vthr moved by three sigma of the last make mc
offset-margin: venv netlist
	$(STUDY_LAYOUT)
	$(PYTHON) -m receivercells.studies.offset_margin $(STUDY_CORES)

# tran with mismatch at the corners of the slowest fall
i1-mismatch: venv netlist
	$(PYTHON) -m receivercells.studies.i1_mismatch $(STUDY_CORES)

# a 32-bit pseudo-random pattern
prbs: venv netlist
	$(STUDY_LAYOUT)
	$(PYTHON) -m receivercells.studies.prbs $(STUDY_CORES)

# I1 at the finger width of the weak_discharge_mirror fault, over its own, at the locked corners
weak-mirror: venv netlist
	$(PYTHON) -m receivercells.studies.weak_mirror $(STUDY_CORES)

# the psrr and offset benches at their corners and one bit of tran at tt_0C_2v0 and ss_85C_2v0,
# on signoff's own RC extraction of the whole cell and with parasitics "c" as signed off; the
# outputs go to build/rc, and the figures are written into doc/ask_demodulator.rst by hand
RC_CORNERS = tt_0C_2v0,ss_85C_2v0
RC_SIM = signoff sim $(if $(CORES),-j $(CORES))
rc: venv netlist
	$(STUDY_LAYOUT)
	@rm -rf build/rc && mkdir -p build/rc
	@for config in signoff/studies/rc.toml signoff/ask_demodulator.toml; do \
		name=$$(basename $$config .toml); \
		echo "signoff sim $$config psrr offset"; \
		$(RC_SIM) $$config psrr offset --out build/rc/$$name.psrr_offset > build/rc/$$name.psrr_offset.txt 2>&1 || \
			{ tail -n 5 build/rc/$$name.psrr_offset.txt >&2; exit 1; }; \
		echo "signoff sim $$config tran --corner $(RC_CORNERS) --at bits=1"; \
		$(RC_SIM) $$config tran --corner $(RC_CORNERS) --at bits=1 --out build/rc/$$name.bit > build/rc/$$name.bit.txt 2>&1 || \
			{ tail -n 5 build/rc/$$name.bit.txt >&2; exit 1; }; \
	done
	@grep -h '^row\|^tran\|^offset\|^psrr' build/rc/*.txt

# every bench of the demodulator's configuration on the schematic, for the table beside the extracted figures
schematic-run: venv netlist
	signoff sim signoff/ask_demodulator.toml tran ripple offset psrr comparator_offset comparator_psrr \
		--schematic $(if $(CORES),-j $(CORES)) --out build/schematic_run

# tables of every row at every corner from the last signoff run of the demodulator, and with
# SCHEMATIC_RUN the worst figures of make schematic-run beside them
figures: venv
	@test -n "$(RUN)" || { echo 'figures: name the signoff run, as in RUN="signoff run signoff/ask_demodulator.toml, 2026-12-23"' >&2; exit 1; }
	$(PYTHON) -m receivercells.figures --run "$(RUN)" \
		$(if $(SCHEMATIC_RUN),--schematic-values build/schematic_run/spec/values.csv --schematic-run "$(SCHEMATIC_RUN)")

# unit tests; the budget and sizing tests read the tables of make gmid
pytest: venv
	@echo "$(PYTHON) -m pytest"
	@status=0; $(PYTHON) -m pytest || status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no tests" >&2; fi; \
	exit $$status

# guard rings, whose open segments rc extraction cannot see
ring-check: build
	$(MAKE) --no-print-directory ring-check-built

# every check runs even when one fails, and the target fails when any does. Inside the
# demodulator only the gates in the comparator's box are judged, because its other devices
# have body strips and no ring
ring-check-built:
	@status=0; \
	echo "$(PYTHON) -m receivercells.checks.guard_ring build/gds/ring_*.gds"; \
	$(PYTHON) -m receivercells.checks.guard_ring build/gds/ring_*.gds || status=1; \
	echo "$(PYTHON) -m receivercells.checks.guard_ring --kind ptap --supply vss build/gds/comparator.gds"; \
	$(PYTHON) -m receivercells.checks.guard_ring --kind ptap --supply vss build/gds/comparator.gds || status=1; \
	echo "$(PYTHON) -m receivercells.checks.guard_ring --kind ptap --supply vss --within build/gds/comparator.gds build/gds/ask_demodulator.gds"; \
	$(PYTHON) -m receivercells.checks.guard_ring --kind ptap --supply vss --within build/gds/comparator.gds build/gds/ask_demodulator.gds || status=1; \
	exit $$status

# sign-off
define run_signoff
	@test -n "$(SIGNOFF_CONFIGS)" || { echo "no signoff configuration in signoff/" >&2; exit 1; }
	@status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	exit $$status
endef

signoff: build
	$(run_signoff)

signoff-configs:
	$(run_signoff)

signoff-%: build
	signoff run signoff/$*.toml

pending:
	@echo "open items (signoff/pending):"
	@if [ -f signoff/pending ]; then cat signoff/pending; else echo "signoff/pending is missing"; fi

# every stage is timed, and a failed build stops the rest
test:
	@failed=""; \
	for stage in venv build gmid pytest ring-check signoff; do \
		case $$stage in signoff) target=signoff-configs ;; ring-check) target=ring-check-built ;; *) target=$$stage ;; esac; \
		start=$$(date +%s); \
		$(MAKE) --no-print-directory $$target || failed="$$failed $$stage"; \
		echo "stage $$stage: $$(( $$(date +%s) - start )) s"; \
		case "$$stage:$$failed" in venv:?* | build:?*) break ;; esac; \
	done; \
	$(MAKE) --no-print-directory pending; \
	if [ -n "$$failed" ]; then echo "failed stages:$$failed" >&2; exit 1; fi

clean:
	rm -rf build
