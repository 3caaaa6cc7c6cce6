PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/tileclk.toml

.PHONY: test unit signoff lock loop-deck plots noise-plot rtl clean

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

# typical closed loop on transistors, with its lock transient and rows
# signoff sim exits 1 when any row fails, and tee drops that status, so the plot
# and the summary always run. The plot fails when the loop did not run, and the
# summary when a lock row is not met.
LOCK := build/lock
lock:
	mkdir -p build
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --out $(LOCK) 2>&1 | tee build/lock.log
	$(PYTHON) -m bench.plot_lock $(LOCK)/spec/loop/tt doc/plots/lock_tt.png
	$(PYTHON) -m bench.lock_summary $(LOCK)/spec/values.csv build/lock.log

# run folder for bench/loop.sp by hand, at the typical corner's preset code
LOOP := build/loop
PRESET_COARSE ?= 8
PRESET_FINE ?= 114
loop-deck:
	mkdir -p $(LOOP)
	iverilog -g2012 -s tileclk_cosim -o $(LOOP)/ctrl.vvp \
	  -Ptileclk_cosim.PRESET_COARSE=$(PRESET_COARSE) -Ptileclk_cosim.PRESET_FINE=$(PRESET_FINE) rtl/*.sv
	sed -n '/^\.SUBCKT BUFx2_ASAP7_75t_L /,/^\.ENDS/p' $(PDK_ROOT)/asap7/netlist/asap7sc7p5t_28_L.cdl \
	  | sed 's/^M/N/; s/ w=[^ ]*//' > $(LOOP)/BUFx2_ASAP7_75t_L.sp
	printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nosdi $(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi\n' > $(LOOP)/.spiceinit

# plots of the last whole signoff run, committed under doc/plots
RUN := build/signoff/tileclk/spec
plots:
	$(PYTHON) -m bench.plot_tuning doc/plots/tuning.png $(RUN)/dco/tt $(RUN)/dco/ss $(RUN)/dco/ff
	$(PYTHON) -m bench.plot_lock $(RUN)/loop/tt doc/plots/lock_tt.png

# model bench at the slow corner, with its phase noise by source and the closed loop
# The plot fails when the run left no noise data, whatever the rows gave.
NOISE := build/noise
noise-plot:
	mkdir -p build
	$(SIGNOFF) sim $(CONFIG) model --corner ss --out $(NOISE) 2>&1 | tee build/noise.log
	$(PYTHON) -m bench.plot_phase_noise $(NOISE)/spec/model/ss/model doc/plots/phase_noise.png \
	  "ss, 4 GHz: signoff sim model --corner ss (schematic, model)"

rtl:
	iverilog -g2012 -o build/tileclk_ctrl.vvp rtl/*.sv

clean:
	rm -rf build
