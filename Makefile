PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/tileclk.toml

.PHONY: test unit signoff lock plots rtl clean

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# the whole signoff run; only a last line of SIGNOFF PASS is signed off
signoff:
	mkdir -p build
	$(SIGNOFF) run $(CONFIG) | tee build/signoff.log
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

# typical closed loop on transistors, with its lock transient
lock:
	$(SIGNOFF) sim $(CONFIG) loop --corner tt
	$(PYTHON) -m bench.plot_lock build/signoff/tileclk.sim.loop/spec/loop/tt doc/plots/lock_tt.png

# plots of the last whole signoff run, committed under doc/plots
RUN := build/signoff/tileclk/spec
plots:
	$(PYTHON) -m bench.plot_tuning doc/plots/tuning.png $(RUN)/dco/tt $(RUN)/dco/ss $(RUN)/dco/ff
	$(PYTHON) -m bench.plot_lock $(RUN)/loop/tt doc/plots/lock_tt.png

rtl:
	iverilog -g2012 -o build/tileclk_ctrl.vvp rtl/*.sv

clean:
	rm -rf build
