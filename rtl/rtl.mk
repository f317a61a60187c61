# ---------------------------------------------------------------------------
# rtl.mk    lint, synthesis check and reset test of pll_ctrl
# ---------------------------------------------------------------------------
RTL_SOURCES := $(wildcard rtl/*.sv)

.PHONY: lint synth-check reset-test logic-checks

# the reset test runs in the logic bench
test: lint synth-check

lint:
	verilator --lint-only -Wall --top-module pll_ctrl $(RTL_SOURCES)

synth-check:
	bash tests/logic/synth_check.sh

reset-test:
	bash tests/logic/reset_test.sh

logic-checks: lint synth-check reset-test

# ---------------------------------------------------------------------------
# logic bench, linked with the model and the Verilated pll_ctrl of model.mk
# ---------------------------------------------------------------------------
LOGIC_BENCH := $(BUILD)/bin/logic_bench

build: $(LOGIC_BENCH)

$(LOGIC_BENCH): $(BUILD)/obj/tools/logic_bench.o $(MODEL_LIBRARY) $(LOGIC_OBJECT) $(VLT_LIBRARIES)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(BUILD)/obj/tools/logic_bench.o $(MODEL_LIBRARY) $(LOGIC_LINK) -o $@
