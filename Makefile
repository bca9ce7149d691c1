# ---------------------------------------------------------------------------
# Makefile   Builds, runs and checks the transmit clock
# ---------------------------------------------------------------------------

PYTHON     ?= python3
CONFIG     := signoff/txclk.toml
CORNER     ?= tt
CORNERS    := tt ss ff ss_cold ff_hot
PDK_ROOT   ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python
export PDK_ROOT

BLOCK_BENCHES := vco_tune dilfd_track dilfd_free vctrl_ac cml_div2 dividers pfd cp bias comp_trip outbuf

.PHONY: all setup layout loop model logic flow spur test signoff blocks plots $(BLOCK_BENCHES) clean \
        corner-check kit-check

all: setup test

# ---------------------------------------------------------------- input checks
# A bench target with an empty or unknown CORNER would reach signoff as a bad
# argument, and Magic without the kit fails on errors that never name it.
corner-check:
	@case " $(CORNERS) " in *" $(strip $(CORNER)) "*) [ -n "$(strip $(CORNER))" ] ;; *) false ;; esac \
	    || { echo "CORNER must be one of: $(CORNERS) (got '$(CORNER)')"; exit 1; }

kit-check:
	@test -f $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    || { echo "PDK_ROOT=$(PDK_ROOT) holds no sky130A kit; set PDK_ROOT to the folder of the process kits"; exit 1; }

# ---------------------------------------------------------------- set-up
setup: .setup.done

.setup.done: requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@touch $@

# ---------------------------------------------------------------- layout
# The drawn DILFD: Magic runs layout/dilfd.tcl in build/layout, which writes
# dilfd.gds, and layout/extract.tcl, whose capacitance netlist becomes
# dilfd.pex.spice, the one that the benches simulate, once layout/merge.py has
# merged its parallel fingers. Magic does not exit non-zero on a
# script error, so each rule removes its output first and fails unless the
# script wrote it again. The GDS rule removes the extracted netlist too, so a
# failed drawing never leaves an old extraction beside it.
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT  := build/layout/dilfd.gds
PEX     := build/layout/dilfd.pex.spice

layout: $(LAYOUT) $(PEX)

$(LAYOUT): layout/dilfd.tcl | kit-check
	mkdir -p build/layout
	rm -f $@ $(PEX) build/layout/dilfd_flat.spice
	cd build/layout && $(MAGIC) ../../layout/dilfd.tcl </dev/null >magic.log 2>&1 \
	    || { tail -n 20 magic.log; exit 1; }
	@test -s $@ || { tail -n 20 build/layout/magic.log; echo "layout/dilfd.tcl wrote no GDS"; exit 1; }

$(PEX): $(LAYOUT) layout/extract.tcl layout/merge.py | kit-check
	rm -f $@
	rm -f build/layout/dilfd_flat.spice
	cd build/layout && $(MAGIC) ../../layout/extract.tcl </dev/null >extract.log 2>&1 \
	    || { tail -n 20 extract.log; exit 1; }
	@test -s build/layout/dilfd_flat.spice || { tail -n 20 build/layout/extract.log; echo "layout/extract.tcl wrote no netlist"; exit 1; }
	$(PYTHON) layout/merge.py build/layout/dilfd_flat.spice $@ dilfd

# ---------------------------------------------------------------- main job
# The closed loop at the typical corner, every block on transistors.
loop: corner-check setup layout
	signoff sim $(CONFIG) loop --corner $(CORNER)

# ---------------------------------------------------------------- model, logic, flow, spur
# The real-number model with the RTL over 32 reference frequencies (with the
# noise budget at ss), the logic bench, and the reference spur.
model: corner-check setup layout
	signoff sim $(CONFIG) model --corner $(CORNER)

logic: setup
	signoff sim $(CONFIG) logic

# The logic through OpenROAD-flow-scripts on sky130hd, timed at both corners.
flow: setup
	signoff sim $(CONFIG) flow

spur: corner-check setup layout
	signoff sim $(CONFIG) spur --corner $(CORNER)

# ---------------------------------------------------------------- tests
test: setup
	$(PYTHON) -m pytest -q tests

# ---------------------------------------------------------------- sign-off
signoff: setup layout
	signoff run $(CONFIG)

# ---------------------------------------------------------------- block benches
blocks: $(BLOCK_BENCHES)

$(BLOCK_BENCHES): corner-check setup layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# ---------------------------------------------------------------- plots
# Every PNG in doc/ is generated from the folder of one sign-off run (RUN),
# without a simulation; the layout plot reads build/layout instead. The PNGs
# are made in build/plots and copied to doc/ only once all of them are made,
# so a run folder that lacks a file never leaves doc/ with plots of two runs.
RUN   ?= build/signoff/txclk
PLOTS := build/plots

plots: setup layout
	@$(PYTHON_EXE) -c "import klayout.db" 2>/dev/null \
	    || { echo "PYTHON_EXE=$(PYTHON_EXE) has no klayout module; set PYTHON_EXE to a Python that has it"; exit 1; }
	@test -d $(RUN)/spec || { echo "RUN=$(RUN) is not a sign-off run folder: it has no spec folder"; exit 1; }
	rm -rf $(PLOTS)
	mkdir -p $(PLOTS)
	$(PYTHON_EXE) doc/plots/dilfd_layout.py $(LAYOUT) $(PLOTS)/dilfd_layout.png
	$(PYTHON) doc/plots/vco_tuning.py $(RUN) tt $(PLOTS)/vco_tuning_tt.png
	$(PYTHON) doc/plots/lock_transient.py $(RUN) tt $(PLOTS)/lock_transient_tt.png
	$(PYTHON) doc/plots/model_lock.py $(RUN) tt $(PLOTS)/model_lock_tt.png
	$(PYTHON) doc/plots/phase_noise.py $(RUN) ss_cold $(PLOTS)/phase_noise_ss_cold.png
	$(PYTHON) doc/plots/phase_noise.py $(RUN) ss $(PLOTS)/phase_noise_ss.png
	$(PYTHON) doc/plots/duty_trim.py $(RUN) $(PLOTS)/duty_trim.png
	cp $(PLOTS)/*.png doc/

clean:
	rm -rf build .setup.done
