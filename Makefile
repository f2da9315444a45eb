PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
SOURCES := $(shell find gaulay -name '*.py')

DESIGNS := boost_output per_stage_output boost_input_partner boost_input
SCHEMATICS := $(DESIGNS:%=build/xcp5_%.spice)
STAGES := $(foreach stage,1 2 3 4 5,build/xcp5_stage$(stage).gds)

.PHONY: all stage schematics signoff test study study-table study-fit clean

all: stage schematics

$(BIN)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/python -m pip install --quiet --upgrade pip
	$(BIN)/python -m pip install --quiet -e '.[test]'
	touch $@

build/xcp_stage.gds: $(BIN)/installed $(SOURCES)
	$(BIN)/gaulay cell xcp_stage -o build/xcp_stage

# the stages of the chosen design, at the sizes that the study gives them
build/xcp5_stage%.gds build/xcp5_stage%.spice: $(BIN)/installed $(SOURCES) gaulay/model/branch_reference.csv
	$(BIN)/gaulay cell xcp5_stage --stage $* -o build/xcp5_stage$*

stage: build/xcp_stage.gds $(STAGES)

build/xcp5_%.spice: $(BIN)/installed $(SOURCES) gaulay/model/branch_reference.csv
	$(BIN)/gaulay schematic xcp5 --design $* -o $@

schematics: $(SCHEMATICS)

signoff: stage schematics
	signoff run signoff/xcp5.toml
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^ *$$'

test: stage schematics
	$(BIN)/python -m pytest -q
	signoff run signoff/xcp5.toml
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^ *$$'

# the topology study: each design's load runs at nine corners, its branch currents and the stress check
study: schematics
	mkdir -p build/branch
	for design in $(DESIGNS); do \
		signoff sim signoff/xcp5.toml load --schematic --samples 0 --at stages=5 -D design=$$design \
			--out build/study/$$design || exit 1; \
		for condition in vout5 steps; do \
			$(BIN)/python -m gaulay.model.study currents --design $$design --condition $$condition \
				> build/branch/$${design}_$$condition.txt || exit 1; \
		done; \
	done
	$(BIN)/python -m gaulay.model.study stress

# these rewrite the committed branch table and hand-model fit, and with them the sizes
study-table: $(BIN)/installed
	$(BIN)/python -m gaulay.model.study table

study-fit: schematics
	$(BIN)/python -m gaulay.model.study fit

clean:
	rm -rf build
