# Logic bench around the chain model

.PHONY: logic-bench

logic-bench: build/bin/logic-bench

build/bin/logic-bench: $(MODEL_LIB) $(MODEL_OBJ)/logic_bench.o $(MODEL_MEAS) $(MODEL_VERILATED)/libsurf_ctrl.a
	@mkdir -p $(@D)
	$(MODEL_CXX) -o $@ $^ -pthread
