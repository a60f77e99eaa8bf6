# Link model: the Verilated logic, the model library, lastrack_model and the model's tests

VERILATOR ?= verilator
VERILATOR_FLAGS ?=
VERILATOR_INCLUDE := $(shell $(VERILATOR) --getenv VERILATOR_ROOT 2>/dev/null)/include
VERILATED := $(BUILD)/verilated
VERILATED_LIBRARIES := $(VERILATED)/Vlastrack_logic__ALL.a $(VERILATED)/libverilated.a

LINK_SOURCES := model/params.cpp model/channel.cpp model/link.cpp model/scenarios.cpp model/eye.cpp model/margin.cpp \
                model/waveform.cpp model/prbs.cpp
LINK_HEADERS := $(wildcard model/*.hpp)
LINK_OBJECTS := $(patsubst model/%.cpp,$(BUILD)/model/%.o,$(LINK_SOURCES))

# What a program around the link needs: compile with MODEL_INCLUDES, link with MODEL_LIBRARIES
MODEL_INCLUDES := -Imodel -isystem $(VERILATED) -isystem $(VERILATOR_INCLUDE) -isystem $(VERILATOR_INCLUDE)/vltstd
MODEL_LIBRARY := $(BUILD)/lib/liblastrack_link.a
MODEL_LIBRARIES := $(MODEL_LIBRARY) $(VERILATED_LIBRARIES) -pthread

MODEL_TESTS := test_params test_channel test_link
MODEL_TEST_PROGRAMS := $(addprefix $(BUILD)/tests/,$(MODEL_TESTS))
MODEL_CASE := tests/cases/model_synthetic.params

.PHONY: model model-tests model-test model-all

model: $(BUILD)/bin/lastrack_model
model-tests: $(MODEL_TEST_PROGRAMS)

# Verilate the logic; the C++ of the generated model is built with the project's optimisation
$(VERILATED)/Vlastrack_logic__ALL.a: $(RTL_SOURCES)
	@test -n "$(RTL_SOURCES)" || { echo "RTL_SOURCES is empty: the logic's sources are not defined"; exit 1; }
	@mkdir -p $(VERILATED)
	$(VERILATOR) --cc --build -j 2 $(VERILATOR_FLAGS) --top-module lastrack_logic --Mdir $(VERILATED) \
	    -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O1 OPT_GLOBAL=-O2 CXX=$(CXX)" $(RTL_SOURCES)

$(VERILATED)/libverilated.a: $(VERILATED)/Vlastrack_logic__ALL.a

$(BUILD)/model/%.o: model/%.cpp $(LINK_HEADERS) $(VERILATED)/Vlastrack_logic__ALL.a
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(MODEL_INCLUDES) -c -o $@ $<

$(MODEL_LIBRARY): $(LINK_OBJECTS)
	@mkdir -p $(@D)
	rm -f $@
	ar rcs $@ $^

$(BUILD)/bin/lastrack_model: model/lastrack_model.cpp $(MODEL_LIBRARY) $(LINK_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(MODEL_INCLUDES) -o $@ $< $(MODEL_LIBRARIES)

$(MODEL_TEST_PROGRAMS): $(BUILD)/tests/%: tests/model/%.cpp tests/model/check.hpp $(MODEL_LIBRARY) $(LINK_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(MODEL_INCLUDES) -o $@ $< $(MODEL_LIBRARIES)

# Run the model's own tests; each prints PASS name or FAIL name lines
model-test: $(MODEL_TEST_PROGRAMS)
	@status=0; for test in $(MODEL_TEST_PROGRAMS); do $$test $(MODEL_CASE) || status=1; done; exit $$status

# Run the whole model bench on the synthetic parameters
model-all: $(BUILD)/bin/lastrack_model
	$(BUILD)/bin/lastrack_model all --params $(or $(PARAMS),$(MODEL_CASE))
