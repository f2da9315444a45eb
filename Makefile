PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
SOURCES := $(shell find gaulay -name '*.py')

.PHONY: all stage signoff test clean

all: stage

$(BIN)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/python -m pip install --quiet --upgrade pip
	$(BIN)/python -m pip install --quiet -e '.[test]'
	touch $@

build/xcp_stage.gds: $(BIN)/installed $(SOURCES)
	$(BIN)/gaulay cell xcp_stage -o build/xcp_stage

stage: build/xcp_stage.gds

signoff: stage
	signoff run signoff/xcp5.toml
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^ *$$'

test: stage
	$(BIN)/python -m pytest -q
	signoff run signoff/xcp5.toml
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^ *$$'

clean:
	rm -rf build
