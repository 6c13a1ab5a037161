# Canlume
PYTHON ?= python3
CORNER ?= tt
RATE ?= 900
LOOP_DIR = build/loop/$(CORNER)_$(RATE)
VDD_tt = 1.2
VDD_ss = 1.14
VDD_ff = 1.26
DECK = $(PYTHON) bench/rundeck.py
BLOCKS = bias pfd pump filter vco div2 divn window clkgate outbuf

.PHONY: all packages test gds pump-netlist layout-plot loop loop-behavioural osc tuning pump wake opamp servo pulse vtoi pfd pfdpump clkgate outbuf dividers bias window design logic synth flow flow-plot signoff lock clean

all: test loop

# Python packages that the benches and tests import
PACKAGES = build/.packages

packages: $(PACKAGES)

$(PACKAGES): requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	@mkdir -p build && touch $@

# Unit tests of the measurement code
test: $(PACKAGES)
	$(PYTHON) -m pytest -q tests

# Whole loop on transistors at one corner and rate, with its plots
loop: $(PACKAGES)
	$(PYTHON) bench/loop.py --corner $(CORNER) --rate $(RATE) --folder $(LOOP_DIR)
	@if [ -f $(LOOP_DIR)/whole/loop_wave.txt ]; then \
		$(PYTHON) bench/plot_loop.py $(LOOP_DIR)/whole/loop_wave.txt $(LOOP_DIR)/lock_transient.png --vdd $(VDD_$(CORNER)) \
			--title "Whole loop on transistors with the logic, $(CORNER), $(RATE) MHz"; fi
	$(PYTHON) bench/plot_loop.py $(LOOP_DIR)/settling/loop_wave.txt $(LOOP_DIR)/step_response.png --vdd $(VDD_$(CORNER)) \
		--step $(LOOP_DIR)/step_response.txt --title "Settling run and model, $(CORNER), $(RATE) MHz"

# Whole loop on behavioural blocks, for loop studies
loop-behavioural: $(PACKAGES)
	$(PYTHON) bench/loop.py --corner $(CORNER) --behavioural bias,pfd,pump,vco,div2,divn,window,clkgate,outbuf --tail 2.4e-6

# Random jitter estimate at 900 MHz, with its phase noise plot
.PHONY: jitter
jitter: $(PACKAGES)
	$(PYTHON) bench/jitter.py --corner $(CORNER)
	$(PYTHON) bench/plot_noise.py build/jitter/$(CORNER)/jitter/estimate.json build/jitter/$(CORNER)/phase_noise.png --title "Phase noise at 900 MHz, $(CORNER), estimate from the schematic"

# Logic bench around the loop model and the reset test, then a synthesis check of rtl/
logic: $(PACKAGES)
	$(PYTHON) bench/logic.py

# Plant files of the logic bench, from the model bench's block simulations at each corner
.PHONY: plant-cases
plant-cases:
	@for corner in tt ss ff; do \
		echo "plant-cases: $$corner"; \
		$(PYTHON) bench/model.py --corner $$corner --folder build/plant/$$corner --parameters-only \
			--cases tests/cases/plant_$$corner.json || exit 1; \
	done

synth:
	yosys -q -p "read_slang rtl/*.sv --top canlume_logic; synth -top canlume_logic; check -assert; tee -o /dev/stdout stat"

# The logic through the kit's stock OpenROAD flow, in build/flow/, with its figures
flow:
	$(PYTHON) flow/run_flow.py --folder build/flow

# Picture of the routed logic from the flow's final GDS
flow-plot:
	@folder=$$(mktemp -d) && TMPDIR=$$folder $(KLAYOUT) -r flow/plot_layout.py -rd gds=build/flow/results/ihp-sg13g2/canlume_logic/base/6_final.gds \
		-rd image=doc/plots/canlume_logic_layout.png; status=$$?; rm -rf $$folder; exit $$status

# Row benches run by hand at one corner
osc:
	$(DECK) bench/osc.sp --corner $(CORNER) > /dev/null
	SIGNOFF_DIR=build/design/osc_$(CORNER) $(PYTHON) bench/osc_post.py

pump:
	$(DECK) bench/pump.sp --corner $(CORNER) > /dev/null
	SIGNOFF_DIR=build/design/pump_$(CORNER) $(PYTHON) bench/pump_post.py

# Tuning curves at nine Vctrl points, as the loop model reads them, with their plot
tuning:
	$(DECK) bench/osc_model.sp --corner $(CORNER) > /dev/null
	SIGNOFF_DIR=build/design/osc_model_$(CORNER) $(PYTHON) bench/osc_post.py --model
	$(PYTHON) bench/plot_tuning.py build/design/osc_model_$(CORNER)/osc_table.csv build/design/osc_model_$(CORNER)/tuning_$(CORNER).png --title "Tuning curves, $(CORNER) (schematic)"

# Oscillator wake from power-down, with the filter bypass and without it
wake:
	$(DECK) bench/vco_wake.sp --corner $(CORNER) > /dev/null
	$(DECK) bench/vco_wake_nobypass.sp --corner $(CORNER) > /dev/null
	$(PYTHON) bench/vco_wake_post.py build/design/vco_wake_$(CORNER) --nobypass build/design/vco_wake_nobypass_$(CORNER)

# Design benches
clkgate:
	$(PYTHON) bench/clkgate_sweep.py --corner $(CORNER)
	$(PYTHON) bench/clkgate_sequence.py --corner $(CORNER)
	$(PYTHON) bench/clkgate_power_on.py --corner $(CORNER)

dividers:
	$(PYTHON) bench/dividers_sweep.py --corner $(CORNER)

pfdpump:
	$(PYTHON) bench/pfd_pump.py --corner $(CORNER)

opamp servo pulse vtoi pfd outbuf bias window:
	$(DECK) bench/$(DESIGN_DECK_$@).sp --corner $(CORNER) | grep -E '^[a-z_0-9]+ += ' || (echo "$@: no figures" && false)

DESIGN_DECK_opamp = opamp
DESIGN_DECK_servo = pump_servo
DESIGN_DECK_pulse = pump_pulse
DESIGN_DECK_vtoi = vtoi_loop
DESIGN_DECK_pfd = pfd
DESIGN_DECK_outbuf = outbuf
DESIGN_DECK_bias = bias
DESIGN_DECK_window = window

design: opamp servo pulse vtoi wake pfd pfdpump clkgate outbuf dividers bias window

# Servo loop margins on the extracted pump, and on its schematic flattened alike, outside CI
.PHONY: servo-extracted
servo-extracted: pump-netlist
	$(PYTHON) bench/pump_servo_extracted.py --corner $(CORNER)
	$(PYTHON) bench/pump_servo_extracted.py --corner $(CORNER) --schematic

# Each block's shortest bench at the crossings that the three corners leave out, outside CI
.PHONY: crossings
crossings:
	$(PYTHON) bench/crossings.py

# The loop's bandwidth and phase margin at every supply and temperature crossing of tt, ss and ff, outside CI
.PHONY: margin-crossings
margin-crossings: pump-netlist
	$(PYTHON) bench/margin_crossings.py --workers $(or $(WORKERS),2)

# Pump layout from the kit's PCells, and its picture for the documents
KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

# Give each KLayout run its own temporary folder. The kit's PCell library writes its preprocessed
# modules there under fixed names and deletes them, so two runs at once break each other.
gds:
	@folder=$$(mktemp -d) && TMPDIR=$$folder $(KLAYOUT) -r layout/canlume_pump.py; status=$$?; rm -rf $$folder; exit $$status

# Extract the pump with Magic through signoff, then join its parallel fingers for simulation.
# The extraction runs from a copy of the pump's configuration without its extracted key, which
# names the joined netlist that this target writes.
.PHONY: pump-netlist
pump-netlist: gds
	@mkdir -p build/extract
	sed '/^extracted = /d' signoff/canlume_pump.toml > build/extract/canlume_pump.toml
	signoff extract -j 1 build/extract/canlume_pump.toml canlume_pump
	$(PYTHON) layout/merge_fingers.py build/extracted/canlume_pump.spice build/extracted/canlume_pump_merged.spice

layout-plot:
	@folder=$$(mktemp -d) && TMPDIR=$$folder $(KLAYOUT) -r layout/canlume_pump.py -rd image=doc/plots/canlume_pump_layout.png; \
		status=$$?; rm -rf $$folder; exit $$status

# Sign-off of every configuration
signoff: pump-netlist
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "signoff run $$config"; signoff run $$config || exit 1; \
	done

lock:
	signoff lock

clean:
	rm -rf build
