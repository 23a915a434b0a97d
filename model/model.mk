# crasurf-model, its Verilated controller and its tests

MODEL_DIR := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
MODEL_ROOT := $(patsubst %/,%,$(dir $(MODEL_DIR)))
MODEL_CXX ?= g++
MODEL_OBJ := build/obj/model
MODEL_VERILATED := $(MODEL_OBJ)/verilated
VERILATOR_ROOT_DIR := $(shell verilator --getenv VERILATOR_ROOT 2>/dev/null)
MODEL_CXXFLAGS := -std=c++17 -O3 -fno-math-errno -fno-trapping-math -Wall -Wextra -MMD -MP -I$(MODEL_DIR) -I$(MEAS_DIR) -I$(MODEL_VERILATED) \
                  -isystem $(VERILATOR_ROOT_DIR)/include -isystem $(VERILATOR_ROOT_DIR)/include/vltstd
MODEL_LIB := $(MODEL_OBJ)/characterisation.o $(MODEL_OBJ)/source.o $(MODEL_OBJ)/chain.o $(MODEL_OBJ)/scenarios.o
MODEL_MEAS := $(MEAS_OBJ)/table.o $(MEAS_OBJ)/options.o $(MEAS_OBJ)/surf.o

.PHONY: model model-test

model: build/bin/crasurf-model build/bin/model-test

all: build/bin/crasurf-model

# Verilate surf_ctrl into build/ and compile it with the runtime into one archive
$(MODEL_VERILATED)/libsurf_ctrl.a: rtl/surf_ctrl.sv
	rm -rf $(MODEL_VERILATED)
	mkdir -p $(MODEL_VERILATED)
	verilator --cc $< --Mdir $(MODEL_VERILATED) --prefix Vsurf_ctrl -O3
	cd $(MODEL_VERILATED) && for source in Vsurf_ctrl*.cpp $(VERILATOR_ROOT_DIR)/include/verilated.cpp \
	    $(VERILATOR_ROOT_DIR)/include/verilated_threads.cpp; do \
	  $(MODEL_CXX) -std=c++17 -O2 -w -I. -isystem $(VERILATOR_ROOT_DIR)/include \
	    -isystem $(VERILATOR_ROOT_DIR)/include/vltstd -c $$source -o $$(basename $$source .cpp).o || exit 1; \
	done
	ar rcs $@ $(MODEL_VERILATED)/*.o

$(MODEL_OBJ)/%.o: $(MODEL_DIR)/%.cpp $(MODEL_VERILATED)/libsurf_ctrl.a
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -c -o $@ $<

$(MODEL_OBJ)/%_test.o: $(MODEL_DIR)/tests/%_test.cpp $(MODEL_VERILATED)/libsurf_ctrl.a
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -I$(MEAS_DIR)/tests -c -o $@ $<

build/bin/crasurf-model: $(MODEL_LIB) $(MODEL_OBJ)/main.o $(MODEL_MEAS) $(MODEL_VERILATED)/libsurf_ctrl.a
	@mkdir -p $(@D)
	$(MODEL_CXX) -o $@ $^ -pthread

build/bin/model-test: $(MODEL_LIB) $(MODEL_OBJ)/model_test.o $(MODEL_MEAS) $(MODEL_VERILATED)/libsurf_ctrl.a
	@mkdir -p $(@D)
	$(MODEL_CXX) -o $@ $^ -pthread

# Run the model's tests against the cases kept in the tree
model-test: build/bin/model-test build/bin/crasurf-model
	build/bin/model-test $(MODEL_ROOT)/tests/cases/model build/bin/crasurf-model

-include $(wildcard $(MODEL_OBJ)/*.d)

include $(MODEL_DIR)/logic.mk
