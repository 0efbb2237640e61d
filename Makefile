# ==================================================================================================
# Makefile -- builds what the benches and sign-off read
# ==================================================================================================
# Boarec: builds everything that the benches and sign-off read, from source.
PYTHON ?= python3
export TMPDIR ?= /tmp

.PHONY: all gmid testreg test signoff check harvest clean bound layout core-plot crossings transients mismatch

all: gmid testreg layout

# ---- gm/ID tables of the kit's devices (gmid/) ---------------------------------------------------
gmid: build/gmid/done
build/gmid/done: gmid/sweep.py
	$(PYTHON) gmid/sweep.py --out build/gmid
	touch $@

# ---- testreg: RTL to kit cells to SPICE ----------------------------------------------------------
# (section: testreg)
KIT_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
testreg: build/testreg.spice
build/testreg.spice: build/testreg/testreg.json rtl/spice.py
	$(PYTHON) rtl/spice.py build/testreg/testreg.json $@
# yosys scripts expand no environment variables: the kit's Liberty is linked (not copied) under build/.
# abc hangs with TERM unset or dumb and a long TMPDIR, so both are set here.
build/testreg/testreg.json: rtl/testreg.sv rtl/synth.ys
	mkdir -p build/testreg
	ln -sf $(KIT_HD_LIB) build/testreg/sc_hd_tt.lib
	TERM=xterm TMPDIR=/tmp yosys -q -l build/testreg/yosys.log -s rtl/synth.ys
# (end section: testreg)

# The main job: the whole circuit at -10 dBm, typical corner; prints the rail and the efficiency.
harvest: all
	signoff sim signoff/boarec.toml harvest --corner tt --at pin_dbm=-10

test:
	$(PYTHON) -m pytest -q tests

# The project's test command (CI runs it): build, unit tests, sign-off of every configuration.
check: all test signoff

signoff:
	for c in signoff/*.toml; do case $$c in *.limits.toml) ;; *) signoff run $$c || exit 1;; esac; done

# Outside CI: each block's shortest bench at the crossings of the specification's ranges; writes
# docs/crossings.md (about 66 runs, four at once).
crossings: all
	$(PYTHON) crossings/run.py -j 4

# Outside CI: the whole circuit at tt and 0 dBm with 20 fixed mismatch seeds (harvest and loop), beyond
# CI's five; writes docs/mismatch.md (about 150 core-minutes, four runs at once).
mismatch: all
	$(PYTHON) mismatch/run.py --samples 20 -j 4

clean:
	rm -rf build

# ---- core: the drawn RF core (pump and varactor bank) --------------------------------------------
# (section: core)
# layout: the drawn core (layout/core.py, gdstk) as build/core.gds; docs/core_layout.png is redrawn from it by
# `make core-plot` (committed, not rebuilt in CI).
layout: build/core.gds
build/core.gds: layout/core.py
	mkdir -p build
	$(PYTHON) layout/core.py $@
core-plot: build/core.gds
	$(PYTHON) layout/plot.py build/core.gds docs/core_layout.png
# bound: the idealised-pump bound of the RF budget (a bound study with ideal capacitors; not in CI). Each
# corner's deck is the bench with the kit's .lib line for that corner in front.
BOUND_CORNERS = tt:tt:27 ss:ss:0
bound:
	mkdir -p build/bound
	for c in $(BOUND_CORNERS); do \
	  n=$${c%%:*}; r=$${c#*:}; lib=$${r%%:*}; t=$${r#*:}; \
	  { echo "* bound at $$lib, $$t C"; echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $$lib"; \
	    echo ".temp $$t"; tail -n +2 benches/bound.sp; } > build/bound/bound_$$n.sp; \
	  (cd build/bound && ngspice -b bound_$$n.sp > bound_$$n.log 2>&1) || exit 1; \
	  grep -qi "error\|timestep too small" build/bound/bound_$$n.log && { echo "bound: ngspice failed at $$n" >&2; exit 1; }; \
	  grep -q "^ibound94w10_ua = " build/bound/bound_$$n.log || { echo "bound: no figure at $$n" >&2; exit 1; }; \
	  echo "== $$n ($$t C)"; grep "^i[a-z0-9_]* = \|^vrfin" build/bound/bound_$$n.log; \
	done
# (end section: core)

# ---- transients: whole-circuit runs too long for CI ----------------------------------------------
# (section: transients)
# transients: 0 dBm onto an empty store and a -10 to 0 dBm step (benches/overdrive.sp), and a power drop
# from regulation at 0 dBm (benches/drop.py), at the three locked corners, two runs at a time (the
# overdrive runs 30 us, about 90 minutes each; the drops 20 to 120 minutes at a 1/32 step). Prints each
# run's figures; a failed run stops the target. Results: docs/transients.md.
# DROP_DBM: corner:power:length, the lowest input power in 0.5 dB steps at which the harvest bench's rail
# is 1.0 V or more, at its 1/32 step (docs/transients.md, power drop), and the run's length in us.
TRANSIENT_CORNERS = tt ss_cold ff_hot
DROP_DBM ?= tt:-5:16 ss_cold:-4.5:20 ff_hot:-6:12
TRANSIENT_OUT = build/sim/transients
transients: all
	mkdir -p $(TRANSIENT_OUT)
	for c in $(TRANSIENT_CORNERS); do \
	  signoff sim transients/boarec_transients.toml overdrive --corner $$c --at plo=0 --at tstop_us=30 -j 1 --samples 0 --out $(TRANSIENT_OUT)/cold_$$c > $(TRANSIENT_OUT)/cold_$$c.log 2>&1 & p1=$$!; \
	  signoff sim transients/boarec_transients.toml overdrive --corner $$c --at plo=-10 --at tstop_us=30 -j 1 --samples 0 --out $(TRANSIENT_OUT)/step_$$c > $(TRANSIENT_OUT)/step_$$c.log 2>&1 & p2=$$!; \
	  wait $$p1 || { cat $(TRANSIENT_OUT)/cold_$$c.log; exit 1; }; wait $$p2 || { cat $(TRANSIENT_OUT)/step_$$c.log; exit 1; }; \
	  grep "^overdrive" $(TRANSIENT_OUT)/cold_$$c.log $(TRANSIENT_OUT)/step_$$c.log; \
	done
	for d in $(DROP_DBM); do c=$${d%%:*}; r=$${d#*:}; p=$${r%%:*}; t=$${r#*:}; \
	  signoff sim transients/boarec_transients.toml drop --corner $$c --at pdrop_dbm=$$p --at tstop_us=$$t -j 1 --samples 0 --out $(TRANSIENT_OUT)/drop_$$c > $(TRANSIENT_OUT)/drop_$$c.log 2>&1 || { cat $(TRANSIENT_OUT)/drop_$$c.log; exit 1; }; \
	  grep "^drop" $(TRANSIENT_OUT)/drop_$$c.log; \
	done
# (end section: transients)
