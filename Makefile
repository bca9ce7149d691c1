# ---------------------------------------------------------------------------
# Makefile   Builds, runs and checks the transmit clock
# ---------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/txclk.toml
CORNER  ?= tt
BLOCK_BENCHES := vco_tune dilfd_track dilfd_free vctrl_ac cml_div2 dividers pfd cp bias comp_trip outbuf

.PHONY: all setup loop test signoff blocks plots $(BLOCK_BENCHES) clean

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
# Both PNGs are generated; the commands below remake them.
plots: setup
	$(PYTHON) doc/plots/vco_tuning.py doc/vco_tuning_tt.png
	LOOP_PLOT=$(CURDIR)/doc/lock_transient_tt.png signoff sim $(CONFIG) loop --corner tt

clean:
	rm -rf build .setup.done
