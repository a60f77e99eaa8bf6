# Eye, margin and error-rate tests

METRICS_TESTS := $(BUILD)/tests/test_eye $(BUILD)/tests/test_margin

.PHONY: test-metrics

$(BUILD)/tests/test_eye: tests/model/test_eye.cpp tests/model/check.hpp model/eye.cpp model/waveform.cpp model/prbs.cpp $(MODEL_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ tests/model/test_eye.cpp model/eye.cpp model/waveform.cpp model/prbs.cpp

$(BUILD)/tests/test_margin: tests/model/test_margin.cpp tests/model/check.hpp model/margin.cpp model/eye.cpp model/waveform.cpp model/prbs.cpp $(MODEL_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ tests/model/test_margin.cpp model/margin.cpp model/eye.cpp model/waveform.cpp model/prbs.cpp

# Build and run the eye and margin tests; test_eye also runs build/bin/lane_tools
test-metrics: $(METRICS_TESTS) $(BUILD)/bin/lane_tools
	$(BUILD)/tests/test_eye
	$(BUILD)/tests/test_margin
