# Livaro build and checks

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/livaro.toml
BENCH ?= mod_sine
CORNER ?= tt

.PHONY: blockfit all setup design update-design rtl layout extract test sim ci signoff clean crossed \
	overload plots datasheet

DESIGN_OUT := build/design/coefficients.toml build/design/values.spice
DESIGN_IN := $(wildcard design/*.py) design/measured_tt.toml
MERGED := build/extracted/quantizer_merged.spice

all: design rtl

# Run the loop design into build/design when a script or a block figure changes
design: $(DESIGN_OUT)

$(DESIGN_OUT) &: $(DESIGN_IN) | build/setup.done
	$(PYTHON) design/livaro_design.py build/design

# Copy the generated design files to their committed places
update-design: design
	cp build/design/coefficients.toml design/coefficients.toml
	cp build/design/values.spice cells/values.spice

# Compile the calibration logic for d_cosim
rtl: build/rtl/cal_fsm

build/rtl/cal_fsm: rtl/cal_fsm_pins.sv rtl/cal_fsm.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s cal_fsm_pins -o $@ $^

# Draw the quantizer and its picture
layout: build/gds/quantizer.gds

build/gds/quantizer.gds: layout/quantizer.py doc/plot_layout.py
	$(KLAYOUT_PYTHON) layout/quantizer.py build/gds/quantizer.gds
	$(KLAYOUT_PYTHON) doc/plot_layout.py build/gds/quantizer.gds doc/quantizer_layout.png

# Extract the drawn quantizer and merge its parallel fingers for simulation
extract: $(MERGED)

$(MERGED): build/gds/quantizer.gds layout/extract.toml layout/merge_parallel.py \
		cells/quantizer.spice cells/comparator.spice cells/trimdac.spice
	signoff extract layout/extract.toml quantizer
	$(PYTHON) layout/merge_parallel.py build/extracted/quantizer.spice $(MERGED)

test: build/setup.done
	$(PYTHON) -m pytest -q tests

# Run one testbench at one corner, with the extracted quantizer that most of them read
sim: all extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: all extract
	signoff run $(CONFIG)

ci:
	bash .ci/run

clean:
	rm -rf build spec

# Install the Python packages the design and the tests import
setup: build/setup.done

build/setup.done: requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build && touch $@

# Refresh the block figures the loop fit takes from the model's extraction at tt
blockfit: all extract
	$(PYTHON) design/blockfit.py

# Run each block's shortest testbench at the crossed corners (outside CI)
crossed: all extract
	bash sweeps/crossed.sh

# Run the calibration logic testbench and reset test in Icarus
.PHONY: logic flow sndr-attempts
logic:
	$(PYTHON) benches/logic_bench.py

# Take the calibration logic through the stock OpenROAD flow into build/flow
flow:
	$(PYTHON) flow/run.py

# Run the three recorded attempts to raise the ideal SNDR on one core (outside CI)
sndr-attempts:
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) design/sndr_attempts.py

# Overload recovery on transistors at tt, outside CI (about 21 CPU minutes)
OVERLOAD_RUN ?= build/signoff/overload.sim.overload_tran
overload: all extract
	signoff sim sweeps/overload.toml overload_tran --corner tt --out $(OVERLOAD_RUN)

# Datasheet curves from the design, the model and the runs named here
CAL_RUN ?= build/signoff/livaro.sim.cal
CAL_LABEL ?= signoff sim cal
MOD_SINE_RUN ?= build/signoff/livaro.sim.mod_sine
MODEL_PARAMS ?= build/signoff/livaro.sim.overload/spec/overload/tt/params/params.json
MODEL_PARAMS_LABEL ?= signoff sim overload at tt
MOD_SINE_LABEL ?= mod_sine at tt, extracted quantizer
plots:
	$(PYTHON) doc/plot_datasheet.py ntf
	$(PYTHON) doc/plot_datasheet.py offsets --run $(CAL_RUN) --label "$(CAL_LABEL)"
	$(PYTHON) doc/plot_datasheet.py recovery --run $(OVERLOAD_RUN)/spec/overload_tran/tt --label "make overload"
	$(PYTHON) doc/plot_datasheet.py sndr --params $(MODEL_PARAMS) --label "$(MODEL_PARAMS_LABEL)"
	$(PYTHON) doc/plot_datasheet.py spectrum --params $(MODEL_PARAMS) --label "$(MODEL_PARAMS_LABEL)" --cycles 16384
	$(PYTHON) doc/plot_spectrum.py $(MOD_SINE_RUN)/spec/mod_sine/tt/codes.txt "$(MOD_SINE_LABEL)"

# Datasheet results table from signoff run folders
RESULT_RUNS ?= build/signoff/livaro
datasheet:
	$(PYTHON) doc/datasheet_tables.py $(RESULT_RUNS)

# Two-tone STF on transistors at tt, one run a tone in parallel (outside CI, about 35
# CPU minutes each), then the model's figures for the same tones from a model run at tt.
# signoff sim exits non-zero while the sndr row is missed; the two-tone step fails by
# itself when the model run left no parameters.
.PHONY: stf-tran
STF_RUN ?= build/signoff/stf_tran
stf-tran: all
	for k in 85 91 97; do signoff sim sweeps/stf_tran.toml stf_tran_$$k --corner tt --out $(STF_RUN)_$$k & done; wait
	-signoff sim $(CONFIG) model --corner tt --out $(STF_RUN)_model
	$(PYTHON) -m model.bench --two-tone $(STF_RUN)_model/spec/model/tt/params.json $(STF_RUN)_model/two_tone
