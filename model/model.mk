# ---------------------------------------------------------------------------
# model.mk    C++ measurement tool, loop model and tests
# ---------------------------------------------------------------------------
CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
VERILATOR      ?= verilator
VERILATOR_ROOT ?= $(shell $(VERILATOR) --getenv VERILATOR_ROOT)

LOGIC_CONTROLLER := model/src/logic_controller.cpp
MODEL_SOURCES    := $(filter-out $(LOGIC_CONTROLLER),$(wildcard model/src/*.cpp))
MODEL_OBJECTS    := $(MODEL_SOURCES:model/src/%.cpp=$(BUILD)/obj/model/%.o)
MODEL_LIBRARY    := $(BUILD)/obj/libpllmodel.a
PLLMEAS          := $(BUILD)/bin/pllmeas
PLLMODEL         := $(BUILD)/bin/pllmodel
PLL_TESTS        := $(BUILD)/bin/pll_tests
TEST_SCRATCH     := $(BUILD)/test-scratch

# ---------------------------------------------------------------------------
# Verilated pll_ctrl
# ---------------------------------------------------------------------------
VLT_DIR         := $(BUILD)/obj/vlt
PLL_CTRL_RTL    := $(wildcard rtl/*.sv)
VLT_LIBRARIES   := $(VLT_DIR)/Vpll_ctrl__ALL.a $(VLT_DIR)/libverilated.a
VLT_INCLUDES    := -isystem $(VLT_DIR) -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd
LOGIC_OBJECT    := $(BUILD)/obj/model/logic_controller.o
LOGIC_LINK      := $(LOGIC_OBJECT) $(VLT_LIBRARIES) -lpthread

# The generated makefile would otherwise pick its own optimisation flags.
$(VLT_LIBRARIES) &: $(PLL_CTRL_RTL)
	@mkdir -p $(VLT_DIR)
	$(VERILATOR) --cc $(PLL_CTRL_RTL) --top-module pll_ctrl --Mdir $(VLT_DIR) --no-timing
	$(MAKE) -C $(VLT_DIR) -f Vpll_ctrl.mk Vpll_ctrl__ALL.a libverilated.a \
	    CXX="$(CXX)" CXXFLAGS="$(CXXFLAGS)" OPT_FAST="-O2" OPT_SLOW="-O2" OPT_GLOBAL="-O2"

$(LOGIC_OBJECT): $(LOGIC_CONTROLLER) $(VLT_LIBRARIES)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(VLT_INCLUDES) -MMD -MP -c $< -o $@

# ---------------------------------------------------------------------------
# Library, tools and tests
# ---------------------------------------------------------------------------
build: $(PLLMEAS) $(PLLMODEL)

test: $(PLLMEAS) $(PLLMODEL) $(PLL_TESTS)
	@rm -rf $(TEST_SCRATCH) && mkdir -p $(TEST_SCRATCH)
	$(PLL_TESTS) $(PLLMEAS) tests/cases $(TEST_SCRATCH)

$(BUILD)/obj/model/%.o: model/src/%.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -MMD -MP -c $< -o $@

$(MODEL_LIBRARY): $(MODEL_OBJECTS)
	@mkdir -p $(dir $@)
	rm -f $@ && ar rcs $@ $^

$(BUILD)/obj/tools/%.o: model/tools/%.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imodel/src -MMD -MP -c $< -o $@

$(BUILD)/obj/tests/%.o: model/tests/%.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imodel/src -MMD -MP -c $< -o $@

$(PLLMEAS): $(BUILD)/obj/tools/pllmeas.o $(MODEL_LIBRARY)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(PLLMODEL): $(BUILD)/obj/tools/pllmodel.o $(MODEL_LIBRARY) $(LOGIC_OBJECT) $(VLT_LIBRARIES)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(BUILD)/obj/tools/pllmodel.o $(MODEL_LIBRARY) $(LOGIC_LINK) -o $@

$(PLL_TESTS): $(patsubst model/tests/%.cpp,$(BUILD)/obj/tests/%.o,$(wildcard model/tests/*.cpp)) \
              $(MODEL_LIBRARY) $(LOGIC_OBJECT) $(VLT_LIBRARIES)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(filter $(BUILD)/obj/tests/%.o,$^) $(MODEL_LIBRARY) $(LOGIC_LINK) -o $@

-include $(wildcard $(BUILD)/obj/*/*.d)
