# lean-bias: `make demo` runs the main job on the embedded default; `make check` is the CI command.
#
#   make install   Python venv (.venv) with the package and its test tools
#   make build     every layout, netlist, device table and bench input from source into build/;
#                  the committed sizing records and schematics must be what `size mixer` and
#                  `size bias` write
#   make lvs-kit   the kit's KLayout LVS on every cell (design review R2)
#   make test      pytest
#   make signoff   signoff run signoff/rx_mixer.toml (only SIGNOFF PASS is signed off)
#   make predict   the hand analysis of gilbert_core against signoff's core_gain: the schematic
#                  prediction within 1 dB, the one with the extracted wiring within 0.2 dB
#   make explain   each prediction of gilbert_core beside signoff's gain and a schematic .op,
#                  bias_gen's legs beside its bias bench on the schematic, and the start-up
#                  predictions beside signoff's startup bench
#   make balance   P/N wiring balance and cap return of every cell on signoff's rc extraction
#   make budget    ms a time point of a 10 k-point transient of the extracted gilbert_core at tt
#   make check     build, lvs-kit, test, signoff, balance, predict, explain and budget; fails
#                  when any fails
#   make demo      size rx_mixer from specs/rx_mixer_2g4.yaml, build gilbert_core and print its
#                  gain at tt after extraction

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DEFAULT_GOAL := check

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT PYTHON_EXE
# The kit of this project; the machine's default $PDK names another kit.
export PDK := ihp-sg13g2

CELLS := gilbert_core bias_gen dac
SCHEMATIC_CELLS := $(CELLS)
TABLE_DEVICES := sg13_hv_nmos sg13_hv_pmos npn13G2 rppd
TABLE_SOURCES := lean_bias/tables.py lean_bias/kit.py lean_bias/ngspice.py lean_bias/benches.py \
    lean_bias/spec.py signoff/rx_mixer.limits.toml specs/rx_mixer_2g4.yaml
VENV := .venv
PY := $(VENV)/bin/python
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
# xschem wants a ~/.xschem folder: give it its own HOME under build/.
XHOME := $(CURDIR)/build/xhome

.PHONY: install build schematics netlists layouts tables sizes lvs-kit test signoff predict \
    explain balance budget check demo clean

install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[test]'
	touch $@

build: install schematics netlists layouts tables sizes

# The committed schematics must equal what the writer makes from the sizing records.
schematics: install
	for c in $(CELLS); do $(VENV)/bin/lean-bias schematic $$c --check; done

netlists: $(foreach c,$(SCHEMATIC_CELLS),build/netlist/$(c).spice build/netlist/$(c).cdl)

# xschem writes the netlist even when it exits non-zero (10 for a pin direction that differs
# between the .sch and the .sym), so the file is removed then: a later make must not take it.
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	mkdir -p $(XHOME)/.xschem build/netlist
	rm -f $@
	(cd xschem && HOME=$(XHOME) xschem --rcfile $(XSCHEMRC) -n -s -q -x -o ../build/netlist \
	    -N $*.spice --tcl 'set top_is_subckt 1; set undo_type memory' $*.sch) > /dev/null \
	    || { status=$$?; rm -f $@; echo "xschem: netlist of $* failed, exit $$status" >&2; exit 1; }
	grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@

build/netlist/%.cdl: build/netlist/%.spice install
	$(PY) -m lean_bias.netlist $< $@

layouts: $(foreach c,$(CELLS),build/gds/$(c).gds)

build/gds/%.gds: layout/%.py sizing/%.yaml lean_bias/layout/draw.py lean_bias/layout/place.py \
    lean_bias/layout/rails.py \
    lean_bias/sizing.py
	mkdir -p build/gds build/tmp
# The kit's PCell library writes and deletes /tmp/<module>_pre.py as it loads, so two
# klayout runs at once (signoff builds its fault copies side by side) can lose the file:
# each run gets a TMPDIR of its own.
	tmp=$$(mktemp -d -p build/tmp) && TMPDIR=$(CURDIR)/$$tmp KLAYOUT_PATH=$(KLAYOUT_PATH) \
	    PYTHONPATH=$(CURDIR) klayout -zz -r $< -rd root=$(CURDIR) -rd out=$(CURDIR)/$@ \
	    && rm -rf $$tmp
	test -s $@

# One command a device writes its three corners (DEVICE_tt, _ss, _ff) and the spec's
# crossings (DEVICE_NAME).
tables: $(foreach d,$(TABLE_DEVICES),build/tables/$(d)_tt.npz)

build/tables/%_tt.npz: $(TABLE_SOURCES) $(VENV)/.installed
	$(VENV)/bin/lean-bias tables --device $* --corners tt,ss,ff --spec specs/rx_mixer_2g4.yaml \
	    --out build/tables

sizes: tables
	$(VENV)/bin/lean-bias size mixer --spec specs/rx_mixer_2g4.yaml --check
	$(VENV)/bin/lean-bias size bias --spec specs/rx_mixer_2g4.yaml --legs tail,dac,cmfb \
	    --ripple 1MHz --check

lvs-kit: build
	for c in $(CELLS); do \
	    $(PY) -m lean_bias.checks.kit_lvs --gds build/gds/$$c.gds --cdl build/netlist/$$c.cdl \
	        --run-dir build/kit_lvs/$$c; \
	done

test: build
	$(PY) -m pytest -q -p no:cacheprovider tests 2>&1 | tee build/pytest.txt

signoff: build
	signoff run signoff/rx_mixer.toml

# Needs the values and the rc netlist of the last `make signoff`.
predict: install
	$(VENV)/bin/lean-bias predict gilbert_core --against build/signoff/rx_mixer/spec/values.csv \
	    --extracted build/signoff/rx_mixer/netlists/gilbert_core.spice

# Needs the extracted netlists of the last `make signoff`.
balance: install
	$(PY) -m lean_bias.checks.balance

# Needs the report of the last `make signoff`, made from the netlist and bench of this build.
explain: build
	$(VENV)/bin/lean-bias explain mixer

# Needs the core_gain run folder of the last `make signoff`.
budget: install
	$(PY) -m lean_bias.budget build/signoff/rx_mixer/spec/core_gain/tt --stop 200n --work build/budget

check: build lvs-kit test signoff balance predict explain budget

demo: build
	$(VENV)/bin/lean-bias size mixer --spec specs/rx_mixer_2g4.yaml --check
	$(VENV)/bin/lean-bias predict gilbert_core
	signoff sim signoff/rx_mixer.toml core_gain --corner tt

clean:
	rm -rf build
