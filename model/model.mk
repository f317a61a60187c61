# ---------------------------------------------------------------------------
# model.mk    C++ measurement tool, model and tests
# ---------------------------------------------------------------------------
CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra

build:
	@mkdir -p $(BUILD)/bin

test: build
	@echo "0 passed, 0 failed"
