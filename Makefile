# Tag front end

SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/frontend.toml
JOBS ?= $(shell nproc)

.PHONY: all test measure-test logic-bench controller-deck frame ci clean

all: build/cosim/tag_logic.so

# controller model for d_cosim
# vlnggen names its library after the first .v file, so the source is copied under that name
build/cosim/tag_logic.so: rtl/tag_logic.sv
	@echo "== building the controller model for d_cosim"
	rm -rf build/cosim
	mkdir -p build/cosim
	cp rtl/tag_logic.sv build/cosim/tag_logic.v
	cd build/cosim && ngspice -b vlnggen -- --top-module tag_logic_cosim tag_logic.v > vlnggen.log 2>&1 \
		|| { tail -20 vlnggen.log; exit 1; }
	@test -f $@ || { tail -20 build/cosim/vlnggen.log; echo "vlnggen built no library"; exit 1; }

# controller subcircuit at logic level, one 101 frame through the d_cosim model
controller-deck: build/cosim/tag_logic.so
	@mkdir -p build/controller
	@cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/controller/
	@sed 's|$$ROOT|$(CURDIR)|' benches/controller.spice > build/controller/controller.spice
	@sed 's|benches/controller.spice|controller.spice|' tests/cases/controller_frame.sp > build/controller/controller_frame.sp
	@echo "== running the controller deck"
	cd build/controller && PDK=ihp-sg13g2 ngspice -b controller_frame.sp > controller_frame.log 2>&1
	@grep -E '^[a-z_]+ = ' build/controller/controller_frame.log

# controller's self-checking bench, about a minute; it prints unknowns = N and, last, failures = N,
# and exits non-zero when either is above 0
logic-bench:
	@mkdir -p build/logic
	@echo "== compiling the controller bench"
	@iverilog -g2012 -o build/logic/tag_logic_tb.vvp rtl/tag_logic.sv rtl/tag_logic_tb.sv
	@echo "== running the controller bench"
	@vvp -n build/logic/tag_logic_tb.vvp

# measurement tests
measure-test:
	$(PYTHON) -m pytest -q measure/tests

test: all measure-test logic-bench

# main job: the frame bench at the typical corner
frame: all
	signoff sim $(CONFIG) frame --corner tt --samples 0 --out build/frame
	$(PYTHON) -m measure.plot_frame build/frame/spec/frame/tt/frame.raw build/frame/frame.png

ci: all test
	@echo "== signoff run $(CONFIG)"
	signoff run $(CONFIG) -j $(JOBS)
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build
