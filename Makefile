# ==============================================================================
# Makefile  compsize views, simulation, layout and tests
# ==============================================================================

CELL      ?= strongarm_sky130
KIT       ?= sky130
TARGET    := targets/$(CELL).tcl
COMPSIZE  := tclsh bin/compsize
PDK_ROOT  ?= /opt/pdk

BUILD     := build
QUANTITY  := $(BUILD)/kits/$(KIT)/quantities.tcl
VIEWS     := $(BUILD)/design/$(CELL)
SIZES     := $(VIEWS)/sizes.tcl
SCHEMATIC := $(VIEWS)/$(CELL).sch
SYMBOL    := $(VIEWS)/$(CELL).sym
NETLIST   := $(BUILD)/design/$(CELL).spice
BENCHES   := $(BUILD)/benches/$(CELL)
SIMULATED := $(BUILD)/sim/$(CELL)/simulated.tcl
GDS       := $(BUILD)/layout/$(CELL).gds
BENCH_NAMES := delay energy offset supply kickback
BENCH_DECKS := $(addprefix $(BENCHES)/,$(addsuffix .sp,$(BENCH_NAMES)))
NOISE     := $(BENCHES)/noise.tcl
DESIGNED  := $(wildcard design/$(CELL)/wiring.tcl design/$(CELL)/corrections.tcl)

LIBRARY   := $(wildcard lib/compsize/*.tcl)
PYTHON    ?= $(or $(PYTHON_EXE),python3)
LAYOUTS   := $(sort $(GDS) $(wildcard $(BUILD)/layout/*.gds))
EXTRACTED := $(LAYOUTS:.gds=.ext)

.PHONY: all views save simulate report layout check-layout wiring test signoff clean
.DELETE_ON_ERROR:

# ------------------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------------------

all: save report

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

views: $(SIZES) $(SCHEMATIC) $(SYMBOL) $(NETLIST) $(BENCH_DECKS) $(NOISE)

$(QUANTITY): kits/$(KIT)/kit.tcl lib/compsize/measure.tcl lib/compsize/ngspice.tcl
	$(COMPSIZE) measure $(KIT) $@

$(SIZES): $(TARGET) $(QUANTITY) intent/strongarm.tcl $(LIBRARY) $(DESIGNED)
	$(COMPSIZE) size $(TARGET) $(QUANTITY) $@

$(SCHEMATIC) $(SYMBOL) &: $(SIZES) lib/compsize/schematic.tcl
	$(COMPSIZE) schematic $(SIZES) $(VIEWS)

$(NETLIST): $(SCHEMATIC) $(SYMBOL)
	$(COMPSIZE) netlist $(SCHEMATIC) $@

$(BENCH_DECKS) &: $(TARGET) $(SIZES) lib/compsize/benches.tcl
	$(COMPSIZE) benches $(TARGET) $(SIZES) $(BENCHES)

$(NOISE): $(TARGET) $(SIZES) $(QUANTITY) intent/strongarm.tcl lib/compsize/noise.tcl $(DESIGNED)
	$(COMPSIZE) noise-settings $(TARGET) $(SIZES) $(QUANTITY) $@

# The committed copies, which sign-off holds equal to a rebuild
save: views
	mkdir -p design/$(CELL) benches/$(CELL)
	cp $(SIZES) $(SCHEMATIC) $(SYMBOL) design/$(CELL)/
	cp $(BENCH_DECKS) $(NOISE) benches/$(CELL)/

# ------------------------------------------------------------------------------
# Schematic-level simulation
# ------------------------------------------------------------------------------

simulate: $(SIMULATED)

$(SIMULATED): $(NETLIST) $(BENCH_DECKS) lib/compsize/simulate.tcl
	$(COMPSIZE) simulate $(TARGET) $(NETLIST) $(BENCHES) $(dir $@)

report: $(SIMULATED)
	$(COMPSIZE) report $(VIEWS)/predicted.tcl $(SIMULATED)

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

layout: $(GDS)

$(GDS): $(SIZES) layout/$(KIT)/strongarm.tcl lib/compsize/sizes.tcl lib/compsize/util.tcl
	mkdir -p $(dir $@)
	SIZES=$(SIZES) OUT=$@ magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/$(KIT)/strongarm.tcl </dev/null

# ------------------------------------------------------------------------------
# Layout check
# ------------------------------------------------------------------------------

# Every built layout, each on the kit that ends its cell name
check-layout: $(EXTRACTED)
	@status=0; \
	for gds in $(LAYOUTS); do \
	  cell=$$(basename $$gds .gds); \
	  $(PYTHON) checks/layout_check.py --kit $${cell##*_} --cell $$cell $$gds $${gds%.gds}.ext || status=1; \
	done; \
	exit $$status

$(BUILD)/layout/%.ext: $(BUILD)/layout/%.gds checks/extract.tcl
	GDS=$< CELL=$* EXT=$@ magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc checks/extract.tcl </dev/null

# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

# Extracted wiring of each budget net, written to the committed design folder
wiring: $(BUILD)/layout/$(CELL).ext $(TARGET) intent/strongarm.tcl lib/compsize/wiring.tcl
	$(COMPSIZE) wiring $(CELL)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test:
	tclsh tests/all.tcl

signoff: views layout
	signoff run signoff/$(CELL).toml

clean:
	rm -rf $(BUILD)
