PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
AMPLIFY_RUN := build/signoff/ccia.sim.amplify/spec/amplify/tt_fbb_1

.PHONY: check test signoff layout views amplify plots crossings powerup-long recovery deps clean

check: test signoff

deps: build/deps.stamp

build/deps.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: deps
	$(PYTHON) -m pytest tests

# the drawn cells, each from its Magic script; the .mag files stay out of git
DRAWN := chop_in inpair bulkmux
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: $(DRAWN:%=layout/%.mag)

# magic exits 0 after a script error, so the log is searched
layout/%.mag: layout/%.tcl
	mkdir -p build
	rm -f $@
	cd layout && magic -dnull -noconsole -rcfile $(MAGICRC) $*.tcl > ../build/layout_$*.log 2>&1 < /dev/null
	! grep -E -i '^error|error parsing' build/layout_$*.log
	test -s $@

# pictures of the drawn cells in doc/, from the GDS that signoff extract writes
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
views: layout
	$(SIGNOFF) extract signoff/core.toml $(DRAWN)
	for cell in $(DRAWN); do $(KLAYOUT_PYTHON) tools/plot_layout.py build/extracted/$$cell.gds doc/layout_$$cell.png --width 600 || exit 1; done

# every configuration, whole; the last line of each is its verdict
signoff: deps layout
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# the whole amplifier chopping at typical, both FBB settings; the plot is FBB = 1
amplify: deps
	$(SIGNOFF) sim signoff/ccia.toml amplify --corner tt
	$(PYTHON) tools/plot_out.py $(AMPLIFY_RUN)/out.txt build/amplify_out.png

# the datasheet's curves in doc/, from runs at tt with FBB = 1
NOISE_RUN := build/signoff/ccia.sim.noise/spec/noise/tt_fbb_1
plots: amplify
	cp build/amplify_out.png doc/amplify_out.png
	$(SIGNOFF) sim signoff/ccia.toml noise --corner tt
	$(PYTHON) tools/plot_noise.py $(NOISE_RUN)/noise.raw doc/noise_tt.png "tt, FBB = 1"

# each block's shortest bench at the crossings, outside CI; the record is doc/crossings.md
crossings:
	$(PYTHON) tools/crossings.py --signoff $(SIGNOFF)

# the power-up on a 10 ms supply ramp at every corner, outside CI; the record is doc/powerup-long.md
LONG_RUN := build/powerup_long
powerup-long: deps layout
	mkdir -p build
	$(SIGNOFF) sim signoff/ccia.toml powerup --corner tt,ss_cold,ff_hot --at ramp=10m --at dip=0 --at fbb=0,1 -j 2 --out $(LONG_RUN) > $(LONG_RUN).log 2>&1 || true
	$(SIGNOFF) sim signoff/ccia.toml startup --corner tt,ss_cold,ff_hot --at ramp=10m --at fbb=0,1 -j 2 --out $(LONG_RUN)_startup > $(LONG_RUN)_startup.log 2>&1 || true
	{ echo "# Power-up on a 10 ms supply ramp"; echo; \
	  echo "Written by \`make powerup-long\` from the powerup and startup benches with the drawn core extracted and the other blocks schematic (\`signoff sim signoff/ccia.toml powerup --at ramp=10m --at dip=0\` and \`signoff sim signoff/ccia.toml startup --at ramp=10m\`), every line as the runs printed it. A run that printed no figures is a failure of this record."; echo; \
	  grep -E '^(powerup|startup) ' $(LONG_RUN).log $(LONG_RUN)_startup.log | sed 's/^[^:]*://; s/^/    /'; } > doc/powerup-long.md

# recovery from a railed start and after common-mode steps, and the datasheet's two curves, outside CI
recovery: deps
	$(PYTHON) tools/recovery.py --signoff $(SIGNOFF)

clean:
	rm -rf build
