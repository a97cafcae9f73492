# anktdc build and checks
PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
NGSPICE ?= ngspice
CONFIG := signoff/anktdc.toml
LINE_CONFIG := signoff/delay_line.toml
SAMPLER_CONFIG := signoff/sampler.toml

# named corners for design benches outside signoff
CORNER ?= typical
process_typical := tt
vdd_typical := 1.2
temp_typical := 27
process_slow := ss
vdd_slow := 1.08
temp_slow := 105
process_fast := ff
vdd_fast := 1.32
temp_fast := 0
PROCESS ?= $(process_$(CORNER))
VDD ?= $(vdd_$(CORNER))
TEMP ?= $(temp_$(CORNER))
DESIGN_DIR = build/design/$(BENCH)-$(or $(RUN),$(CORNER))

.PHONY: all setup check test signoff sweep design plots clean

all: check

# python packages that the measurements, the plots and their tests import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib

# the project's tests: measurements, then the whole sign-off of each configuration
check: setup layout
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)
	signoff run $(LINE_CONFIG)
	signoff run $(SAMPLER_CONFIG)

test: setup
	$(PYTHON) -m pytest -q tests

signoff: layout
	signoff run $(CONFIG)
	signoff run $(LINE_CONFIG)
	signoff run $(SAMPLER_CONFIG)

# acceptance sweep at one corner (default typical)
sweep: setup layout
	signoff sim $(CONFIG) sweep --corner $(CORNER)

# design bench: make design BENCH=chain CORNER=slow [TEMP=..] [SEED=n for mismatch]
class_typical := 1
class_slow := 2
class_fast := 0
DECK = $(firstword $(wildcard benches/design/$(BENCH).sp benches/$(BENCH).sp))
MOS_LIB = mos_$(PROCESS)$(if $(SEED),_mismatch)

design:
	@test -n "$(DECK)" || { echo "no deck for BENCH=$(BENCH)"; exit 2; }
	rm -rf $(DESIGN_DIR) && mkdir -p $(DESIGN_DIR)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(DESIGN_DIR)/
	{ head -n 1 $(DECK); \
	  echo '.lib cornerMOSlv.lib $(MOS_LIB)'; \
	  echo '.option seed=$(or $(SEED),1) klu'; \
	  echo '.temp $(TEMP)'; \
	  echo '.param vdd=$(VDD) expected_class=$(class_$(CORNER))'; \
	  echo '.include sg13g2_stdcell.spice'; \
	  for cell in $(wildcard cells/*.spice); do echo ".include $(CURDIR)/$$cell"; done; \
	  tail -n +2 $(DECK) | sed -e '/^\.include \.\.\/cells\//d' -e 's#^\.include \([^/]\)#.include $(CURDIR)/$(dir $(DECK))\1#'; \
	} > $(DESIGN_DIR)/run.sp
	cd $(DESIGN_DIR) && PDK=ihp-sg13g2 PDK_ROOT=$(PDK_ROOT) ROOT=$(CURDIR) \
	  $(NGSPICE) -b run.sp > run.log 2>&1 || { tail -20 run.log; exit 1; }
	@grep -E '^[a-z_0-9]+ = [-+.0-9]' $(DESIGN_DIR)/run.log || { echo "no figure printed"; exit 1; }

# datasheet plots in doc/ from a sign-off run folder: make plots RUNS=build/signoff/anktdc [ONLY=transfer,dnl] [LABEL=name]
RUNS ?= build/signoff/anktdc
plots: setup
	$(PYTHON) doc/plots/make_plots.py $(RUNS) $(if $(ONLY),--only $(ONLY)) $(if $(LABEL),--label "$(LABEL)")

clean:
	rm -rf build

# delay line and sampler column layouts (Magic, kit generators): build/layout/tdc_delay_line.gds and
# build/layout/tdc_sampler.gds, the slices build/layout/tdc_delay_slice.gds (three units) and
# build/layout/tdc_sampler_slice.gds (six slots, one leaf), and the pictures doc/layout_delay_line.png
# and doc/layout_sampler.png (the sampler over the line)
MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)
# height of the line, where the sampler column starts
LINE_HEIGHT = 17.85

.PHONY: layout layout-slice layout-plot layout-plot-sampler

# Magic goes on with status 0 after a script error: each GDS is removed first and must come back
layout layout-slice: LAYOUT_MODE = $(if $(filter layout,$@),full,slice)
layout layout-slice: LAYOUT_GDS = build/layout/$(if $(filter layout,$@),tdc_delay_line,tdc_delay_slice).gds
layout layout-slice: SAMPLER_GDS = build/layout/$(if $(filter layout,$@),tdc_sampler,tdc_sampler_slice).gds
layout layout-slice:
	mkdir -p build/layout
	rm -f $(LAYOUT_GDS) $(SAMPLER_GDS)
	DELAY_LINE=$(LAYOUT_MODE) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/tdc_delay_line.tcl \
	  < /dev/null > build/layout/$(LAYOUT_MODE).log 2>&1 || true
	@grep '^layout:' build/layout/$(LAYOUT_MODE).log || true
	@test -s $(LAYOUT_GDS) || { grep -iE 'error' build/layout/$(LAYOUT_MODE).log; echo "no $(LAYOUT_GDS)"; exit 1; }
	SAMPLER=$(LAYOUT_MODE) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/tdc_sampler.tcl \
	  < /dev/null > build/layout/sampler-$(LAYOUT_MODE).log 2>&1 || true
	@grep '^layout:' build/layout/sampler-$(LAYOUT_MODE).log || true
	@test -s $(SAMPLER_GDS) || { grep -iE 'error' build/layout/sampler-$(LAYOUT_MODE).log; echo "no $(SAMPLER_GDS)"; exit 1; }

layout-plot: layout
	$(PYTHON_KLAYOUT) layout/plot_layout.py build/layout/tdc_delay_line.gds doc/layout_delay_line.png \
	  --width 1200 --panel all --panel 0:0.09

# the whole column over the line, then the root of the stop tree with SAFFs 15 to 18
layout-plot-sampler: layout
	$(PYTHON_KLAYOUT) layout/plot_layout.py build/layout/tdc_delay_line.gds doc/layout_sampler.png \
	  --place build/layout/tdc_sampler.gds:0,$(LINE_HEIGHT) --width 1200 --panel all --panel 0.477:0.599

# code-density engine through the stock OpenROAD flow, timed at the slow and fast corners
.PHONY: flow
flow:
	signoff sim $(CONFIG) flow --out build/flow
