# ---------------------------------------------------------------------------
# model.mk    C++ measurement tool, model and tests
# ---------------------------------------------------------------------------
CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra

MODEL_SOURCES  := $(wildcard model/src/*.cpp)
MODEL_OBJECTS  := $(MODEL_SOURCES:model/src/%.cpp=$(BUILD)/obj/model/%.o)
MODEL_LIBRARY  := $(BUILD)/obj/libpllmodel.a
PLLMEAS        := $(BUILD)/bin/pllmeas
PLL_TESTS      := $(BUILD)/bin/pll_tests
TEST_SCRATCH   := $(BUILD)/test-scratch

build: $(PLLMEAS)

test: $(PLLMEAS) $(PLL_TESTS)
	@rm -rf $(TEST_SCRATCH) && mkdir -p $(TEST_SCRATCH)
	$(PLL_TESTS) $(PLLMEAS) tests/cases $(TEST_SCRATCH)

# library
$(BUILD)/obj/model/%.o: model/src/%.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -MMD -MP -c $< -o $@

$(MODEL_LIBRARY): $(MODEL_OBJECTS)
	@mkdir -p $(dir $@)
	rm -f $@ && ar rcs $@ $^

# tool and tests
$(BUILD)/obj/tools/%.o: model/tools/%.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imodel/src -MMD -MP -c $< -o $@

$(BUILD)/obj/tests/%.o: model/tests/%.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imodel/src -MMD -MP -c $< -o $@

$(PLLMEAS): $(BUILD)/obj/tools/pllmeas.o $(MODEL_LIBRARY)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(PLL_TESTS): $(patsubst model/tests/%.cpp,$(BUILD)/obj/tests/%.o,$(wildcard model/tests/*.cpp)) $(MODEL_LIBRARY)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@

-include $(wildcard $(BUILD)/obj/*/*.d)
