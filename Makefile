PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/tileclk.toml

.PHONY: deps test unit signoff lock loop-deck plots noise-plot jitter rtl clean wires crossings

test: unit signoff

# python packages that the benches, the model and the tests import
PACKAGES := numpy scipy matplotlib pytest cocotb
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)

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
lock: deps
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

# model bench at the corners where the jitter row does not hold, with the noise and carry
# stage that the bench skips there in the whole run; the figures are for the datasheet
# signoff sim judges the jitter row at every corner and exits 1 on a missed row, so each run
# is judged by the jitter figure in its log.
JITTER := build/jitter
JITTER_CORNERS ?= tt ff
JITTER_FIGURES := jitter_|carry_|pn_1mhz_dbc|flicker_corner_mhz
jitter: $(JITTER_CORNERS:%=$(JITTER)/%.log)
	@for corner in $(JITTER_CORNERS); do \
	  grep -E '^($(JITTER_FIGURES))[a-z0-9_]* = ' $(JITTER)/$$corner/spec/model/$$corner/command.log | sed "s/^/$$corner /"; \
	done

$(JITTER)/%.log:
	mkdir -p $(JITTER)
	-TILECLK_NOISE=all $(SIGNOFF) sim $(CONFIG) model --corner $* --out $(JITTER)/$* > $@.part 2>&1
	grep -q '^jitter_ps = ' $(JITTER)/$*/spec/model/$*/command.log
	mv $@.part $@

rtl:
	iverilog -g2012 -o build/tileclk_ctrl.vvp rtl/*.sv

# margins outside CI
# Each run has its own --out folder, and its log and exit status beside it, so a
# parallel make keeps runs apart. signoff sim exits 1 on a missed row, which is a
# result here, so the status file only marks the run as made. The collector reads
# each log and values.csv and fails on a missing run or figure. The benches start
# up to three ngspice runs each, so every ngspice goes through bench/slots, which
# holds them to NGSPICE_SLOTS at once. A wait for a slot counts toward a bench's
# time-out, so NGSPICE_SLOTS should match the cores that the run is given.
NGSPICE_SLOTS ?= 2
NGSPICE_REAL := $(shell command -v ngspice)
SLOTS_ENV = PATH=$(CURDIR)/bench/slots:$$PATH NGSPICE_SLOTS=$(NGSPICE_SLOTS) \
  NGSPICE_LOCKS=$(CURDIR)/build/slots NGSPICE_REAL=$(NGSPICE_REAL)
MARGIN_RUN = $(SLOTS_ENV) $(SIGNOFF) sim $(CONFIG) $(1) --out $(2) $(3) > $(2).log 2>&1; echo $$? > $(2).status

# doubled wire loads, the layout step on a kit where no analog block is drawn
WIRE_BENCHES := dco count loop model carry droop clock_buffer
WIRE_CORNERS := tt ss ff
WIRE_RUNS := $(foreach bench,$(WIRE_BENCHES),$(foreach corner,$(WIRE_CORNERS),build/wires/$(bench)-$(corner).status))
# mismatch is drawn at tt alone
WIRE_RUNS += build/wires/mismatch-tt.status
BASE ?= build/signoff/tileclk
# figures without a row that the tables show; the clock buffer deck also prints
# the crossing times that it measures from
SHOWN := --figures clock_buffer.period_ps clock_buffer.duty_pct clock_buffer.rise_ps clock_buffer.fall_ps clock_buffer.power_mw \
  loop.tau_ns loop.tau_model_ns loop.cpu_s model.bandwidth_mhz model.step_up_fast_pct model.pn_1mhz_dbc \
  mismatch.overlap_pct_worst_seed mismatch.gain_spread_pct_worst_seed

# the model bench runs its noise and carry stage at every corner here, for the tt and ff jitter
build/wires/%.status:
	mkdir -p build/wires
	TILECLK_NOISE=all $(call MARGIN_RUN,$(word 1,$(subst -, ,$*)) --corner $(word 2,$(subst -, ,$*)),build/wires/$*,--at wire_scale=2)

wires: $(WIRE_RUNS)
	$(PYTHON) -m bench.margins wires --base $(BASE) --out build/wires/margins.rst $(SHOWN) -- $(WIRE_RUNS:.status=)

# crossings of the specification's ranges, each block's shortest bench once
CROSSING_BENCHES := droop clock_buffer count carry
AT_slow_cold := --corner ss --at temp=-40
AT_fast_hot_low := --corner ff --at temp=125 --at vdd=0.665
AT_fast_hot := --corner ff --at temp=125 --at vdd=0.735
AT_slow_passives_low := --corner ss --at res_scale=0.85 --at cap_scale=0.85
AT_fast_passives_high := --corner ff --at res_scale=1.15 --at cap_scale=1.15
# the clock buffer holds no resistor of the design, so its deck takes no res_scale
AT_clock_buffer-slow_passives_low := --corner ss --at cap_scale=0.85
AT_clock_buffer-fast_passives_high := --corner ff --at cap_scale=1.15
CROSSINGS := slow_cold fast_hot_low fast_hot slow_passives_low fast_passives_high
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach crossing,$(CROSSINGS),build/crossings/$(bench)-$(crossing).status))
# the dco rows themselves, which droop does not print; a whole sweep takes about
# 45 minutes of CPU, so DCO_CROSSINGS can narrow them
DCO_CROSSINGS ?= $(CROSSINGS)
CROSSING_RUNS += $(foreach crossing,$(DCO_CROSSINGS),build/crossings/dco-$(crossing).status)

build/crossings/%.status:
	mkdir -p build/crossings
	$(call MARGIN_RUN,$(firstword $(subst -, ,$*)),build/crossings/$*,$(or $(AT_$*),$(AT_$(word 2,$(subst -, ,$*)))))

crossings: $(CROSSING_RUNS)
	$(PYTHON) -m bench.margins crossings --out build/crossings/margins.rst $(SHOWN) -- $(CROSSING_RUNS:.status=)

clean:
	rm -rf build
