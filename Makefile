# lastrack build and tests

# fail a piped recipe where its first command fails, not only its last (tee)
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

CXX ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra -Werror
BUILD := build
MODEL_SOURCES := model/waveform.cpp model/prbs.cpp model/bits.cpp model/eye.cpp
MODEL_HEADERS := $(wildcard model/*.hpp)

.PHONY: all tools test lane clean

all: tools

tools: $(BUILD)/bin/lane_tools

$(BUILD)/bin/lane_tools: model/lane_tools.cpp $(MODEL_SOURCES) $(MODEL_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ model/lane_tools.cpp $(MODEL_SOURCES)

$(BUILD)/tests/test_lane_tools: tests/model/test_lane_tools.cpp tests/model/check.hpp $(MODEL_SOURCES) $(MODEL_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ tests/model/test_lane_tools.cpp $(MODEL_SOURCES)

# Run the project's own tests, then the whole sign-off
test: tools model model-tests $(BUILD)/tests/test_lane_tools $(BUILD)/tests/test_eye $(BUILD)/tests/test_margin
	bash tests/run_tests.sh

# Run the lane bench at one corner
lane: tools
	signoff sim signoff/lane.toml lane --corner $(or $(CORNER),tt)

clean:
	rm -rf $(BUILD)

# each part's own rules
include $(sort $(wildcard mk/*.mk))
