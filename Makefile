# angcsa build and test

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PULSE_RUN := build/signoff/angcsa.sim.pulse/spec/pulse/tt

.PHONY: all setup test pytest signoff pulse op crossings trim-sweep model-records two-pulse pulse-corners load-sweep strip-sweep oxide-gain enc-strips layout gds trim-layout model clean

all: test

# install the Python packages the project imports
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# unit tests, then the drawn core, then every configuration, then the open rows
test: setup model pytest layout signoff

pytest: model
	$(PYTHON) -m pytest -q tests

# behavioural model, compiled for ngspice
model: build/model/angcsa.osdi

build/model/angcsa.osdi: model/angcsa.va model/functions.vams
	@mkdir -p build/model
	openvaf model/angcsa.va -o $@

signoff: model
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "open rows (signoff/pending):"
	@cat signoff/pending

# Drawn cells from the kit's generators, their extractions and pictures
PYTHON_EXE ?= $(PYTHON)
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TRIM_LEAVES := 200k 80k 54k 40k
TRIM_GDS := $(TRIM_LEAVES:%=build/layout/trim_res_%.gds)
TRIM_EXTRACTED := $(TRIM_LEAVES:%=build/extracted/trim_res_%.spice)

layout: gds build/extracted/csa_core_merged.spice doc/csa_core_layout.png \
	build/extracted/pz_network.spice doc/pz_network_layout.png trim-layout doc/trim_res_layout.png

gds: build/layout/csa_core.gds build/layout/reset_stack.gds build/layout/pz_network.gds $(TRIM_GDS)

# every trim resistor leaf and the extracted netlist that the channel benches simulate
trim-layout: $(TRIM_EXTRACTED)

build/layout/csa_core.gds build/layout/reset_stack.gds &: layout/csa_core.tcl layout/common.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/csa_core.tcl < /dev/null > build/layout.log 2>&1 || (tail -20 build/layout.log; exit 1)
	@test -s build/layout/csa_core.gds -a -s build/layout/reset_stack.gds || (tail -20 build/layout.log; exit 1)
	@grep "^csa_core:\|^reset_stack:" build/layout.log

# Magic's extraction with its parallel fingers merged, which the channel benches simulate
build/extracted/csa_core_merged.spice: build/layout/csa_core.gds layout/merge_parallel.py
	signoff extract signoff/csa_core.toml csa_core
	$(PYTHON) layout/merge_parallel.py build/extracted/csa_core.spice $@

doc/csa_core_layout.png: build/layout/csa_core.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@

# Pole-zero network, Cpz units in Cf's cell and surroundings
build/layout/pz_network.gds: layout/pz_network.tcl layout/common.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/pz_network.tcl < /dev/null > build/pz_network.log 2>&1 || (tail -20 build/pz_network.log; exit 1)
	@test -s $@ || (tail -20 build/pz_network.log; exit 1)
	@grep "^pz_network:" build/pz_network.log

# Magic's extraction as it stands, because its stacks have no parallel fingers to merge
build/extracted/pz_network.spice: build/layout/pz_network.gds build/layout/reset_stack.gds netlist/pz_network.sp netlist/reset_stack.sp
	signoff extract signoff/pz_network.toml pz_network

doc/pz_network_layout.png: build/layout/pz_network.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@ 600

$(TRIM_GDS) &: layout/trim_res.tcl layout/common.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/trim_res.tcl < /dev/null > build/trim_res_layout.log 2>&1 || (tail -20 build/trim_res_layout.log; exit 1)
	@for gds in $(TRIM_GDS); do test -s $$gds || { tail -20 build/trim_res_layout.log; exit 1; }; done
	@grep "^trim_res_" build/trim_res_layout.log

build/extracted/trim_res_%.spice: build/layout/trim_res_%.gds netlist/trim_res_%.sp signoff/trim_res_%.toml
	signoff extract signoff/trim_res_$*.toml trim_res_$*

doc/trim_res_layout.png: build/layout/trim_res_80k.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@

# one 10 fC hit through the channel at tt, and its plot
pulse: setup
	signoff sim signoff/angcsa.toml pulse --corner tt
	$(PYTHON) doc/plot_pulse.py $(PULSE_RUN)/pulse_wave.txt doc/pulse.png

# operating point at ss_cold and 1.71 V
op:
	signoff sim signoff/angcsa.toml op --corner ss_cold

# every bench at the crossings of process, supply, temperature and passives, outside CI
CROSSINGS := ff_hot_low_supply,ff_hot_rc_high,ss_cold_rc_low,ss_hot_rc_high,ff_cold_rc_low
CROSSING_BENCHES := csa_loop shaper_loop startup tail pulse noise trim
crossings: setup layout
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
	  extra=""; if [ $$bench = csa_loop ]; then extra="--at cdet=0,10p"; fi; \
	  echo "$$bench at the crossings"; \
	  signoff sim crossings/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 $$extra \
	    > build/crossings/$$bench.txt 2>&1 || { tail -5 build/crossings/$$bench.txt; exit 1; }; \
	  grep "^$$bench " build/crossings/$$bench.txt; \
	done

# peaking time of every code at the three corners, with its table and plot, outside CI
TRIM_SWEEP_RUN := build/trim_sweep
trim-sweep: setup
	@test -s build/extracted/csa_core_merged.spice || { echo "trim-sweep: no extracted CSA core, run make layout"; exit 1; }
	@mkdir -p build
	signoff sim records/records.toml trim_sweep --corner tt,ss_cold,ff_hot --samples 0 -j 2 \
	  --out $(TRIM_SWEEP_RUN) > $(TRIM_SWEEP_RUN).log 2>&1 || { tail -20 $(TRIM_SWEEP_RUN).log; exit 1; }
	@grep "^trim_sweep " $(TRIM_SWEEP_RUN).log
	$(PYTHON) doc/plot_trim_sweep.py $(TRIM_SWEEP_RUN) doc/trim_sweep.csv doc/trim_sweep.png

# model records: ENC, gain and peaking time against strip capacitance, pile-up against rate,
# two hits 300 ns apart, each from the model bench's parameters at the three corners
model-records: setup model layout
	signoff sim signoff/angcsa.toml model --corner tt,ss_cold,ff_hot -j 3
	$(PYTHON) records/model_records.py --corners tt,ss_cold,ff_hot
	$(PYTHON) doc/plot_model.py doc

# transistor records outside CI, extracted CSA core and schematic shaper
RECORDS := records/records.toml
RECORD_RUNS := build/records
SIM := signoff sim $(RECORDS)

# two hits 300 ns apart: 20 fC and a small linear reference at the three corners, then over the charge at tt
TWO_PULSE_CHARGES := 5,20,40,60,65,70,75,80
two-pulse: setup
	$(SIM) two_pulse --corner tt,ss_cold,ff_hot --samples 0 -j 2 --at qfc=5,20 --out $(RECORD_RUNS)/two_pulse
	$(SIM) two_pulse --corner tt --samples 0 -j 2 --at qfc=$(TWO_PULSE_CHARGES) --out $(RECORD_RUNS)/two_pulse_charge
	$(PYTHON) records/two_pulse.py $(RECORD_RUNS)/two_pulse $(RECORD_RUNS)/two_pulse_charge \
	  --corner-charges 5,20 --charges $(TWO_PULSE_CHARGES) > $(RECORD_RUNS)/two_pulse.txt || { cat $(RECORD_RUNS)/two_pulse.txt; exit 1; }
	@cat $(RECORD_RUNS)/two_pulse.txt
	$(PYTHON) doc/plot_two_pulse.py $(RECORD_RUNS)/two_pulse/spec/two_pulse/tt_qfc_20.0/two_pulse_wave.txt doc/two_pulse.png \
	  "Two 20 fC hits 300 ns apart, tt, mid code (extracted CSA core)"

# one 10 fC hit at the three corners, and its plot
PULSE_CORNERS := $(RECORD_RUNS)/pulse/spec/pulse
pulse-corners: setup
	$(SIM) pulse --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out $(RECORD_RUNS)/pulse
	$(PYTHON) records/pulse_corners.py $(RECORD_RUNS)/pulse
	$(PYTHON) doc/plot_pulse_corners.py doc/pulse_corners.png \
	  "10 fC at mid code, three corners (extracted CSA core)" \
	  tt=$(PULSE_CORNERS)/tt/pulse_wave.txt ss_cold=$(PULSE_CORNERS)/ss_cold/pulse_wave.txt \
	  ff_hot=$(PULSE_CORNERS)/ff_hot/pulse_wave.txt

# peaking time, peak and trim against the output load, the trim also beyond 2 pF to find its edge
LOADS := 100f,200f,500f,1p,2p
MORE_TRIM_LOADS := 2.5p,3p
load-sweep: setup
	$(SIM) pulse --corner tt,ss_cold,ff_hot --samples 0 -j 2 --at cload=$(LOADS) --out $(RECORD_RUNS)/load_pulse
	$(SIM) trim --corner tt,ss_cold,ff_hot --samples 0 -j 2 --at cload=$(LOADS) --out $(RECORD_RUNS)/load_trim
	$(SIM) trim --corner tt,ss_cold,ff_hot --samples 0 -j 2 --at cload=$(MORE_TRIM_LOADS) --out $(RECORD_RUNS)/load_trim_more
	$(PYTHON) records/load_sweep.py $(RECORD_RUNS)/load_pulse --loads $(LOADS) \
	  --trim $(RECORD_RUNS)/load_trim=$(LOADS) --trim $(RECORD_RUNS)/load_trim_more=$(MORE_TRIM_LOADS) \
	  > $(RECORD_RUNS)/load_sweep.txt || { cat $(RECORD_RUNS)/load_sweep.txt; exit 1; }
	@cat $(RECORD_RUNS)/load_sweep.txt

# tail against the strip capacitance, then finer near the edges that the first run found
STRIPS := 3p,3.5p,4p,5p,6p,6.25p,6.5p,7p
EDGE_STRIPS := 2.5p,2.75p,3.125p,5.5p,5.75p,5.875p
strip-sweep: setup
	$(SIM) tail --corner tt,ss_cold,ff_hot --samples 0 -j 2 --at cstrip=$(STRIPS) --out $(RECORD_RUNS)/strip
	$(SIM) tail --corner tt,ss_cold,ff_hot --samples 0 -j 2 --at cstrip=$(EDGE_STRIPS) --out $(RECORD_RUNS)/strip_edges
	$(PYTHON) records/strip_sweep.py --runs $(RECORD_RUNS)/strip=$(STRIPS) --runs $(RECORD_RUNS)/strip_edges=$(EDGE_STRIPS) \
	  > $(RECORD_RUNS)/strip_sweep.txt || { cat $(RECORD_RUNS)/strip_sweep.txt; exit 1; }
	@cat $(RECORD_RUNS)/strip_sweep.txt

# ENC by noise group at three strips and the three corners, beside the model's record
ENC_STRIPS := 2p,5p,10p
enc-strips: setup
	$(SIM) noise --corner tt,ss_cold,ff_hot --samples 0 -j 3 --at cstrip=$(ENC_STRIPS) --out $(RECORD_RUNS)/enc_strips \
	  > $(RECORD_RUNS)/enc_strips.log 2>&1 || { tail -20 $(RECORD_RUNS)/enc_strips.log; exit 1; }
	$(PYTHON) records/enc_strips.py $(RECORD_RUNS)/enc_strips --strips $(ENC_STRIPS) > $(RECORD_RUNS)/enc_strips.txt \
	  || { cat $(RECORD_RUNS)/enc_strips.txt; exit 1; }
	@cat $(RECORD_RUNS)/enc_strips.txt

# charge gain at ss_cold and ff_hot with the oxide spread, which no model applies, on the MOS capacitors
oxide-gain: setup
	@mkdir -p $(RECORD_RUNS)
	$(PYTHON) records/oxide_gain.py $(RECORD_RUNS)/oxide > $(RECORD_RUNS)/oxide_gain.txt || { cat $(RECORD_RUNS)/oxide_gain.txt; exit 1; }
	@cat $(RECORD_RUNS)/oxide_gain.txt

clean:
	rm -rf build spec
