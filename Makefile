# Boarec: builds everything that the benches and sign-off read, from source.
PYTHON ?= python3
export TMPDIR ?= /tmp

.PHONY: all gmid testreg test signoff check harvest clean crossings

all: gmid testreg

# ---- gm/ID tables of the kit's devices (gmid/) ----
gmid: build/gmid/done
build/gmid/done: gmid/sweep.py
	$(PYTHON) gmid/sweep.py --out build/gmid
	touch $@

# ---- testreg: RTL to kit cells to SPICE ----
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

clean:
	rm -rf build
