SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := build/signoff/doupatch.sim
PLOTS := doc/plots
LAYOUTS := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: typ test unit signoff layout layout-plots crossings record sweep gnuplot pytest clean

typ: layout gnuplot
	$(SIGNOFF) sim signoff/doupatch.toml startup --corner tt
	$(SIGNOFF) sim signoff/doupatch.toml ac --corner tt
	$(SIGNOFF) sim signoff/doupatch.toml noise --corner tt
	$(SIGNOFF) sim signoff/doupatch.toml cell --corner tt --samples 0
	mkdir -p $(PLOTS)
	tclsh scripts/plots.tcl $(SIM) $(PLOTS)

test: unit signoff

# every script writes build/layout/CELL.gds; rebuilt each time, so a patched
# script in a fault copy always reaches its layout
layout:
	@mkdir -p build/layout
	@for cell in $(LAYOUTS); do \
	  echo "== layout $$cell"; rm -f build/layout/$$cell.gds; \
	  (cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$$cell.tcl </dev/null >$$cell.log 2>&1) \
	    || { tail -20 build/layout/$$cell.log; exit 1; }; \
	  test -s build/layout/$$cell.gds || { echo "no build/layout/$$cell.gds"; tail -20 build/layout/$$cell.log; exit 1; }; \
	 done

# a small png of each layout in doc/plots
layout-plots: layout
	@command -v xvfb-run >/dev/null && command -v pnmtopng >/dev/null && command -v xauth >/dev/null \
	  || { apt-get update -q && apt-get install -y -q xvfb xauth netpbm; }
	@for cell in $(LAYOUTS); do \
	  (cd build/layout && xvfb-run -a magic -d XR -noconsole -rcfile $(MAGICRC) ../../scripts/layout_plot.tcl $$cell </dev/null >$$cell.plot.log 2>&1) \
	    || { tail -20 build/layout/$$cell.plot.log; exit 1; }; \
	 done

# each block's shortest bench at the crossings, outside CI; Rf's body length
# carries the corner's rftc
crossings: layout
	@mkdir -p build/crossings
	sed 's/ l=79.32/ l={0.0592+79.2608*rftc}/' ip/range_network.spice > build/crossings/range_network.spice
	@test $$(grep -c rftc build/crossings/range_network.spice) -eq 44 || { echo "Rf units not scaled in build/crossings/range_network.spice"; exit 1; }
	$(SIGNOFF) run sweeps/crossings.toml

# the model on the model cell for seconds, parameters from the model bench
# at tt on the extracted core
record: layout gnuplot
	$(SIGNOFF) sim signoff/doupatch.toml model --corner tt -j 1
	@mkdir -p doc/records
	tclsh scripts/record.tcl $(SIM).model/spec/model/tt build/record $(PLOTS) doc/records/record.txt

# the records too long for CI, one bench and corner at a time, because
# signoff sim empties the bench's folder; every result, failed or not, is
# copied to doc/sweeps/BENCH, and any failed simulation fails the target;
# make sweep SWEEPS=sweep_overload runs one sweep alone. The commit is read
# once before the first copy, which would otherwise mark it dirty
SWEEPS ?= sweep_loop sweep_gm sweep_noise sweep_current sweep_clamp sweep_overload
SWEEP_CORNERS ?= tt ss_cold ff_hot
SWEEP_JOBS ?= 3

sweep: layout
	@for bench in $(SWEEPS); do \
	  grep -q "^name = \"$$bench\"$$" sweeps/sweep.toml || { echo "no bench $$bench in sweeps/sweep.toml"; exit 1; }; \
	 done
	@mkdir -p build/sweeps; failed=""; commit=$$(git describe --always --dirty); \
	 for bench in $(SWEEPS); do \
	  for corner in $(SWEEP_CORNERS); do \
	    command="$(SIGNOFF) sim sweeps/sweep.toml $$bench --corner $$corner -j $(SWEEP_JOBS)"; \
	    echo "== $$bench $$corner start $$(date +%T): $$command"; start=$$(date +%s); \
	    rm -rf build/signoff/sweep.sim.$$bench; \
	    { $$command; echo $$? > build/sweeps/$$bench.$$corner.rc; } 2>&1 | tee build/sweeps/$$bench.$$corner.txt; \
	    rc=$$(cat build/sweeps/$$bench.$$corner.rc); seconds=$$(( $$(date +%s) - start )); \
	    tclsh scripts/sweep_copy.tcl build/signoff/sweep.sim.$$bench/spec doc/sweeps/$$bench $$corner \
	      build/sweeps/$$bench.$$corner.txt \
	      "made by: make sweep, that is $$command, on $$commit, exit $$rc after $$seconds s" \
	      || rc=copy; \
	    echo "== $$bench $$corner end $$(date +%T): exit $$rc after $$seconds s"; \
	    test "$$rc" = 0 || failed="$$failed $$bench/$$corner"; \
	  done; \
	 done; \
	 test -z "$$failed" || { echo "== sweep failed:$$failed (see doc/sweeps)"; exit 1; }

unit: pytest
	tclsh scripts/open_copy.tcl
	$(PYTHON) -m pytest -q tests

signoff: layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

gnuplot:
	@command -v gnuplot >/dev/null || { apt-get update -q && apt-get install -y -q gnuplot-nox; }

pytest:
	@$(PYTHON) -c "import pytest, numpy" 2>/dev/null || $(PYTHON) -m pip install -q pytest numpy

clean:
	rm -rf build
