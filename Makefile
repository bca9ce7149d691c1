# ---------------------------------------------------------------------------
# Makefile   Builds, runs and checks the transmit clock
# ---------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/txclk.toml
CORNER  ?= tt
BLOCK_BENCHES := vco_tune dilfd_track dilfd_free vctrl_ac cml_div2 dividers pfd cp bias comp_trip outbuf

.PHONY: all setup loop model logic spur test signoff blocks plots $(BLOCK_BENCHES) clean

all: setup test

# ---------------------------------------------------------------- set-up
setup: .setup.done

.setup.done: requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@touch $@

# ---------------------------------------------------------------- main job
# The closed loop at the typical corner, every block on transistors.
loop: setup
	signoff sim $(CONFIG) loop --corner $(CORNER)

# ---------------------------------------------------------------- model, logic, spur
# The real-number model with the RTL over 32 reference frequencies (with the
# noise budget at ss), the logic bench, and the reference spur.
model: setup
	signoff sim $(CONFIG) model --corner $(CORNER)

logic: setup
	signoff sim $(CONFIG) logic

spur: setup
	signoff sim $(CONFIG) spur --corner $(CORNER)

# ---------------------------------------------------------------- tests
test: setup
	$(PYTHON) -m pytest -q tests

# ---------------------------------------------------------------- sign-off
signoff: setup
	signoff run $(CONFIG)

# ---------------------------------------------------------------- block benches
blocks: $(BLOCK_BENCHES)

$(BLOCK_BENCHES): setup
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# ---------------------------------------------------------------- plots
# Every PNG in doc/ is generated; the commands below remake them.
plots: setup
	$(PYTHON) doc/plots/vco_tuning.py doc/vco_tuning_tt.png
	LOOP_PLOT=$(CURDIR)/doc/lock_transient_tt.png signoff sim $(CONFIG) loop --corner tt
	signoff sim $(CONFIG) model --corner tt
	$(PYTHON) doc/plots/model_lock.py build/signoff/txclk.sim.model/spec/model/tt/model/fref_00.trace \
	    doc/model_lock_tt.png "tt, 150 MHz reference, model bench"
	signoff sim $(CONFIG) model --corner ss
	$(PYTHON) doc/plots/phase_noise.py build/signoff/txclk.sim.model/spec/model/ss/phase_noise_ss.json doc/phase_noise_ss.png

clean:
	rm -rf build .setup.done
