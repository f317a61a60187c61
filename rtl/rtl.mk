# ---------------------------------------------------------------------------
# rtl.mk    lint, synthesis check and reset test of pll_ctrl
# ---------------------------------------------------------------------------
RTL_SOURCES := $(wildcard rtl/*.sv)

.PHONY: lint synth-check reset-test logic-checks

lint:
	verilator --lint-only -Wall --top-module pll_ctrl $(RTL_SOURCES)

synth-check:
	bash tests/logic/synth_check.sh

reset-test:
	bash tests/logic/reset_test.sh

logic-checks: lint synth-check reset-test
