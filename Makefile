# Tag front end

SHELL := /bin/bash

# the project's Python environment, once .ci/run --setup-only has made it
ifneq ($(wildcard build/venv/bin/python),)
export PATH := $(CURDIR)/build/venv/bin:$(PATH)
endif
PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/frontend.toml
JOBS ?= $(shell nproc)

.PHONY: all test measure-test logic-bench controller-deck frame layout layout-picture ci clean

all: build/cosim/tag_logic.so layout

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

# rectifier core GDS from its Magic script
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/rectifier_core.gds

build/layout/rectifier_core.gds: layout/rectifier_core.tcl
	@echo "== drawing the rectifier core in Magic"
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/rectifier_core.tcl \
		< /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@grep -q "wrote rectifier_core.gds" build/layout/magic.log && test -f $@ \
		|| { tail -20 build/layout/magic.log; echo "Magic wrote no GDS"; exit 1; }

# picture of the drawn core for the documents
layout-picture: build/layout/rectifier_core.gds
	$(PYTHON_EXE) layout/render.py build/layout/rectifier_core.gds doc/rectifier_core_layout.png rectifier_core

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
	@echo "== signoff run signoff/rectifier_core.toml"
	signoff run signoff/rectifier_core.toml -j $(JOBS)
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build
