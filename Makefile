# ----------------------------------------------------------------------------
# Makefile  --  pyrecv lane builds, benches and tests
# ----------------------------------------------------------------------------
CONFIG     := signoff/pyrecv.toml

# Signoff runs at most four jobs at once. With eight ngspice runs on eight
# cores the same run took 18% more CPU time than alone, so CI's CPU time
# depended on the machine's core count.
JOBS       ?= $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))
SCENARIOS  := build/sequencer/scenario_sequence.vvp build/sequencer/scenario_long.vvp
STIMULUS   := benches/data_500m.inc benches/data_1g.inc
SEQUENCER  := rtl/sequencer.sv benches/lane_scenario.sv

.PHONY: all typ corners crossings sequence long mismatch idle bias trim layout layout_image test signoff pytest results clean

all: $(SCENARIOS)

# ----------------------------------------------------------------------------
# Sources built from others
# ----------------------------------------------------------------------------
build/sequencer/scenario_sequence.vvp: $(SEQUENCER)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s lane_scenario -P lane_scenario.SCRIPT=0 -o $@ $(SEQUENCER)

build/sequencer/scenario_long.vvp: $(SEQUENCER)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s lane_scenario -P lane_scenario.SCRIPT=1 -o $@ $(SEQUENCER)

benches/data_500m.inc:
	python3 -m pyrecv.stimulus $@ --bits 200 --ui 2e-9 --start 55e-9

benches/data_1g.inc:
	python3 -m pyrecv.stimulus $@ --bits 200 --ui 1e-9 --start 55e-9

# ----------------------------------------------------------------------------
# Benches while designing
# ----------------------------------------------------------------------------
typ: all
	signoff sim $(CONFIG) lane --corner tt

corners: all
	for corner in tt slow slow_hot fast; do signoff sim $(CONFIG) lane --corner $$corner; done
	signoff sim $(CONFIG) trim --corner tt

sequence: all
	signoff sim $(CONFIG) sequence --corner tt

# the lane, sequence and bias at the process corners crossed with -40 and 85 C and
# both supply pairs, outside CI; writes doc/crossings.rst
crossings: all layout
	python3 doc/crossings.py doc/crossings.rst --jobs 4

# over 40 minutes of CPU, so outside CI; results are kept in doc/design_review.rst
long: all
	signoff sim benches/long.toml sequence_long --corner fast

# ten mismatch samples of the lane at fast, about 2000 s of CPU, so outside
# CI; results are kept in the design notes
mismatch: layout
	signoff sim benches/mismatch.toml lane --corner fast

idle: all
	signoff sim $(CONFIG) idle --corner fast

bias:
	for corner in tt slow slow_hot fast; do signoff sim $(CONFIG) bias --corner $$corner; done

trim: all
	signoff sim $(CONFIG) trim --corner slow

# ----------------------------------------------------------------------------
# Receiver core layout
# ----------------------------------------------------------------------------
PYTHON_EXE   ?= python3
LAYOUT_CELLS := trim_array bias charge_pump

layout:
	$(PYTHON_EXE) layout/receiver_core.py $(LAYOUT_CELLS)
	for cell in $(LAYOUT_CELLS); do signoff run -j $(JOBS) signoff/$$cell.toml && signoff extract -j $(JOBS) signoff/$$cell.toml $$cell || exit 1; done

layout_image:
	$(PYTHON_EXE) layout/receiver_core.py $(LAYOUT_CELLS) --image doc

# ----------------------------------------------------------------------------
# Tests, as CI runs them
# ----------------------------------------------------------------------------
pytest:
	python3 -m pytest -q tests

signoff: all
	signoff run -j $(JOBS) $(CONFIG)

test: pytest layout signoff

results:
	python3 doc/results_table.py README.md

clean:
	rm -rf build
