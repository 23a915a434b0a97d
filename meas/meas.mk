# crasurf-meas and its tests

MEAS_DIR := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
MEAS_ROOT := $(patsubst %/,%,$(dir $(MEAS_DIR)))
MEAS_CXX ?= g++
MEAS_CXXFLAGS := -std=c++17 -O2 -Wall -Wextra -MMD -MP
MEAS_OBJ := build/obj/meas
MEAS_LIB := $(MEAS_OBJ)/table.o $(MEAS_OBJ)/measure.o $(MEAS_OBJ)/codes.o $(MEAS_OBJ)/surf.o \
            $(MEAS_OBJ)/blocks.o $(MEAS_OBJ)/commands.o $(MEAS_OBJ)/stagebench.o $(MEAS_OBJ)/split.o \
            $(MEAS_OBJ)/window.o
MEAS_LIB += $(MEAS_OBJ)/swing.o $(MEAS_OBJ)/options.o $(MEAS_OBJ)/agreement.o $(MEAS_OBJ)/sinefit.o \
            $(MEAS_OBJ)/noise.o

.PHONY: meas meas-test

meas: build/bin/crasurf-meas build/bin/meas-test build/bin/stagebench-test build/bin/split-test build/bin/window-test

build/bin/crasurf-meas: $(MEAS_LIB) $(MEAS_OBJ)/main.o
	@mkdir -p $(@D)
	$(MEAS_CXX) $(MEAS_CXXFLAGS) -o $@ $^

build/bin/meas-test: $(MEAS_LIB) $(MEAS_OBJ)/meas_test.o
	@mkdir -p $(@D)
	$(MEAS_CXX) $(MEAS_CXXFLAGS) -o $@ $^

$(MEAS_OBJ)/%.o: $(MEAS_DIR)/%.cpp
	@mkdir -p $(@D)
	$(MEAS_CXX) $(MEAS_CXXFLAGS) -c -o $@ $<

build/bin/window-test: $(MEAS_LIB) $(MEAS_OBJ)/window_test.o
	@mkdir -p $(@D)
	$(MEAS_CXX) $(MEAS_CXXFLAGS) -o $@ $^

$(MEAS_OBJ)/%_test.o: $(MEAS_DIR)/tests/%_test.cpp
	@mkdir -p $(@D)
	$(MEAS_CXX) $(MEAS_CXXFLAGS) -I$(MEAS_DIR) -c -o $@ $<

build/bin/stagebench-test: $(MEAS_LIB) $(MEAS_DIR)/tests/stagebench_test.cpp
	@mkdir -p $(@D)
	$(MEAS_CXX) $(MEAS_CXXFLAGS) -I$(MEAS_DIR) -o $@ $^

build/bin/split-test: $(MEAS_LIB) $(MEAS_OBJ)/split_test.o
	@mkdir -p $(@D)
	$(MEAS_CXX) $(MEAS_CXXFLAGS) -o $@ $^

$(MEAS_OBJ)/%_test.o: $(MEAS_DIR)/tests/%_test.cpp
	@mkdir -p $(@D)
	$(MEAS_CXX) $(MEAS_CXXFLAGS) -I$(MEAS_DIR) -c -o $@ $<

# Run the tests against the cases kept in the tree
meas-test: build/bin/meas-test build/bin/crasurf-meas build/bin/stagebench-test build/bin/split-test build/bin/window-test
	build/bin/meas-test $(MEAS_ROOT)/tests/cases/meas build/bin/crasurf-meas
	build/bin/stagebench-test $(MEAS_ROOT)/tests/cases/stagebench
	build/bin/split-test $(MEAS_ROOT)/tests/cases/meas
	build/bin/window-test

# Swing measurement tests
meas: build/bin/swing-test
meas-test: swing-test
.PHONY: swing-test

build/bin/swing-test: $(MEAS_LIB) $(MEAS_OBJ)/swing_test.o
	@mkdir -p $(@D)
	$(MEAS_CXX) $(MEAS_CXXFLAGS) -o $@ $^

swing-test: build/bin/swing-test build/bin/crasurf-meas
	build/bin/swing-test $(MEAS_ROOT)/tests/cases/meas build/bin/crasurf-meas

-include $(wildcard $(MEAS_OBJ)/*.d)

# Model agreement tests
meas: build/bin/agreement-test
meas-test: agreement-test
.PHONY: agreement-test

build/bin/agreement-test: $(MEAS_LIB) $(MEAS_OBJ)/agreement_test.o
	@mkdir -p $(@D)
	$(MEAS_CXX) $(MEAS_CXXFLAGS) -o $@ $^

agreement-test: build/bin/agreement-test
	build/bin/agreement-test $(MEAS_ROOT)/tests/cases/agreement

# Sine fit tests
meas: build/bin/sinefit-test
meas-test: sinefit-test
.PHONY: sinefit-test

build/bin/sinefit-test: $(MEAS_LIB) $(MEAS_OBJ)/sinefit_test.o
	@mkdir -p $(@D)
	$(MEAS_CXX) $(MEAS_CXXFLAGS) -o $@ $^

sinefit-test: build/bin/sinefit-test build/bin/crasurf-meas
	build/bin/sinefit-test $(MEAS_ROOT)/tests/cases/sinefit build/bin/crasurf-meas

# Noise estimate tests
meas: build/bin/noise-test
meas-test: noise-test
.PHONY: noise-test

build/bin/noise-test: $(MEAS_LIB) $(MEAS_OBJ)/noise_test.o
	@mkdir -p $(@D)
	$(MEAS_CXX) $(MEAS_CXXFLAGS) -o $@ $^

noise-test: build/bin/noise-test
	build/bin/noise-test $(MEAS_ROOT)/tests/cases/noise
