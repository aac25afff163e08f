# signoff is the project's sign-off command, installed on the machine
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all check check-cases layout layout-sampler layout-quellis_th layout-plot dummies feedthrough-floor screen cin-record crossings operating-points seeds off-state-seeds spectrum overload plots clean

all: layout
	$(SIGNOFF) sim signoff/quellis.toml function --corner tt

NAMES := $(notdir $(basename $(CONFIGS)))
CHECKS := cases $(NAMES)

# every configuration and the measurement cases side by side, one target each. Each
# target leaves its exit status and time in build/check, and the summary fails on any
# status that is not 0 or is missing
check: layout
	@rm -rf build/check && mkdir -p build/check
	@$(MAKE) --no-print-directory -k -O -j $(words $(CHECKS)) $(addprefix check-,$(CHECKS)) || true
	@status=0; \
	for name in $(CHECKS); do \
		code=missing; seconds=-; \
		if [ -s build/check/$$name.status ]; then read code seconds < build/check/$$name.status; fi; \
		echo "check $$name: exit $$code after $$seconds s"; \
		[ "$$code" = 0 ] || status=1; \
	done; \
	exit $$status

check-cases:
	@start=$$(date +%s); code=0; \
	tclsh tests/measure.tcl || code=1; \
	tclsh tests/model_measure.tcl || code=1; \
	tclsh tests/model.tcl || code=1; \
	tclsh tests/noise_parts.tcl || code=1; \
	tclsh tests/wired.tcl || code=1; \
	echo "$$code $$(($$(date +%s) - start))" > build/check/cases.status; \
	exit $$code

check-%:
	@start=$$(date +%s); \
	$(SIGNOFF) run signoff/$*.toml; code=$$?; \
	echo "$$code $$(($$(date +%s) - start))" > build/check/$*.status; \
	exit $$code

BLOCKS := sampler buffer bias enable nonoverlap

layout: layout-quellis_th

# the top cell reads every block's GDS, and Magic writes its LEF beside its GDS
layout-quellis_th: $(addprefix layout-,$(BLOCKS))
	rm -f build/layout/quellis_th.gds build/layout/quellis_th.lef
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/quellis_th.tcl < /dev/null
	test -s build/layout/quellis_th.gds && test -s build/layout/quellis_th.lef

# magic exits 0 even when its script stops on an error, so the outputs are checked
layout-%:
	rm -f build/layout/$*.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null
	test -s build/layout/$*.gds

layout-sampler:
	rm -f build/layout/sampler.gds build/layout/tgate.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sampler.tcl < /dev/null
	test -s build/layout/sampler.gds && test -s build/layout/tgate.gds

layout-plot: layout
	@test -n "$(PYTHON_EXE)" || { echo "layout-plot: PYTHON_EXE (Python with the klayout module) is not set"; exit 1; }
	for block in $(BLOCKS) quellis_th; do $(PYTHON_EXE) scripts/plot_layout.py build/layout/$$block.gds doc/$${block}_layout.png || exit 1; done

dummies: layout
	tclsh layout/count_dummies.tcl tests/cases/dummies_complete.spice tests/cases/dummies_switch.spice
	tclsh layout/count_dummies.tcl tests/cases/dummies_one_missing.spice tests/cases/dummies_switch.spice; test $$? -eq 1
	tclsh layout/count_dummies.tcl tests/cases/dummies_garbled.spice tests/cases/dummies_switch.spice; test $$? -eq 2
	$(SIGNOFF) extract signoff/sampler.toml sampler
	tclsh layout/count_dummies.tcl

feedthrough-floor: layout
	tclsh scripts/feedthrough_floor.tcl

screen:
	tclsh scripts/screen.tcl

cin-record:
	tclsh scripts/cin_record.tcl

crossings: layout
	tclsh scripts/crossings.tcl

operating-points: layout
	tclsh scripts/operating_points.tcl

seeds: layout
	tclsh scripts/seeds.tcl

off-state-seeds: layout
	tclsh scripts/off_state_seeds.tcl

spectrum: layout
	tclsh scripts/spectrum.tcl

overload: layout
	tclsh scripts/overload.tcl

# make attempt-N records doc/records/attempts/sfdr_N.patch
attempt-%: layout
	tclsh scripts/sfdr_attempt.tcl $*

# needs gnuplot (Debian package gnuplot-nox), and stops without it. CI draws no plots,
# because the PNGs are committed with their generator
plots: layout
	tclsh scripts/plots.tcl

clean:
	rm -rf build
