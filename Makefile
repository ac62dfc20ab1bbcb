# Tag front end

SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/frontend.toml
JOBS ?= $(shell nproc)

.PHONY: all test measure-test logic-bench frame ci clean

all:

# measurement tests
measure-test:
	$(PYTHON) -m pytest -q measure/tests

test: all measure-test logic-bench

# main job: the frame bench at the typical corner
frame: all
	signoff sim $(CONFIG) frame --corner tt --out build/frame

ci: all test
	signoff run $(CONFIG) -j $(JOBS)

clean:
	rm -rf build
