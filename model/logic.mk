# Logic bench around the chain model

.PHONY: logic-bench logic-bench-test

logic-bench: build/bin/logic-bench

all: build/bin/logic-bench

build/bin/logic-bench: $(MODEL_LIB) $(MODEL_OBJ)/logic_bench.o $(MODEL_MEAS) $(MODEL_VERILATED)/libsurf_ctrl.a
	@mkdir -p $(@D)
	$(MODEL_CXX) -o $@ $^ -pthread

# The bench must stop on a missing or garbled table
logic-bench-test: build/bin/logic-bench
	bash tests/logic/bench_inputs.sh build/bin/logic-bench tests/cases/model/logic

test: logic-bench-test
