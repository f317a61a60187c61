# ---------------------------------------------------------------------------
# layout.mk    drawn blocks, built from their klayout.db scripts
# ---------------------------------------------------------------------------
KLAYOUT      ?= klayout
PDK_ROOT     ?= /opt/pdk
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

GDS_DIR := $(BUILD)/gds

.PHONY: layout

layout: $(GDS_DIR)/pll_vco.gds

# The signoff configurations read the GDS, so a plain build draws it too.
build: layout

$(GDS_DIR)/%.gds: layout/%.py
	@mkdir -p $(GDS_DIR)
	LAYOUT_GDS=$@ $(KLAYOUT) -zz -r $<
	@test -s $@

# ---------------------------------------------------------------------------
# plot
# ---------------------------------------------------------------------------
.PHONY: layout-plot

layout-plot: $(GDS_DIR)/pll_vco.gds
	$(PYTHON) layout/plot_layout.py $< pll_vco doc/plots/layout.png
