PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
SOURCES := $(shell find gaulay -name '*.py')
# the cores that this process may run on, as signoff counts them
CORES := $(shell nproc)

DESIGNS := boost_output per_stage_output boost_input_partner boost_input
SCHEMATICS := $(DESIGNS:%=build/xcp5_%.spice)
STAGES := $(foreach stage,1 2 3 4 5,build/xcp5_stage$(stage).gds)

# gaulay runs as a module from the tree, not through the environment's script, so that a
# fault planted in a copy of the tree draws with the copy's sources
GAULAY := $(BIN)/python -m gaulay.cli
STAGE_LAYOUTS := build/xcp_stage.gds $(STAGES)
CAPMIM := capmim_cap_mim_m3_1_5000f_1x1_d1_w49p835_shared
MIRROR := mirror_pfet_01v8_lvt_w4_l0p35_f2_r4_d1
TGATE := tgate_nfet_03v3_nvt_w10_l0p5_f2_pfet_g5v0d10v5_w10_l0p5_f2
TYPED := pair pair_ptap_ring $(CAPMIM) $(MIRROR) $(TGATE)
SIZES := pair_interdigitated_nfet_01v8 pair_centroid_pfet_01v8 pair_centroid_native_16 \
	pair_interdigitated_pfet_01v8_lvt pair_centroid_narrow pair_centroid_nfet_01v8_lvt mirror_nfet_01v8_1to1 \
	mirror_nfet_01v8_1to3 mirror_nfet_01v8_1to8 mirror_pfet_g5v0d10v5_1to2 mirror_nfet_01v8_lvt_1to4 \
	mirror_nfet_01v8_2to5 mirror_pfet_01v8_lvt_3to4 mirror_pfet_01v8_5to3_bare \
	capmim_small capmim_2x2 capmim_two_rings capmim_pump capmim_narrow_dummies capmim_bare tgate_thin tgate_lvt \
	tgate_nfet_01v8_lvt tgate_wide tgate_odd ring_ntap_pair ring_ptap_mirror
STAGE_SIZES := stage_wn20_wp40_four_fingers stage_wn5_wp10_one_finger stage_minimum stage_maximum stage_longest \
	stage_clamp_vout_well stage_odd_fingers stage_narrow_fingers stage_study_largest stage_two_narrow_fingers \
	stage_smallest_capacitors stage_small_boost
DEVICE_SIZES := nfet_01v8_w0p42_l0p15_f1 nfet_01v8_w10_l0p15_f4 nfet_01v8_w120_l20p2_f12 \
	nfet_01v8_lvt_w0p42_l0p15_f1 nfet_01v8_lvt_w12_l0p5_f3 nfet_01v8_lvt_w120_l20p2_f10 \
	pfet_01v8_w0p42_l0p15_f1 pfet_01v8_w6_l0p15_f3 pfet_01v8_w60_l4_f8 \
	pfet_01v8_lvt_w0p42_l0p35_f1 pfet_01v8_lvt_w25_l0p35_f5 pfet_01v8_lvt_w120_l20p2_f10 \
	nfet_03v3_nvt_w0p42_l0p5_f1 nfet_03v3_nvt_w2_l0p5_f2 nfet_03v3_nvt_w120_l0p905_f12 \
	pfet_g5v0d10v5_w0p42_l0p5_f1 pfet_g5v0d10v5_w10_l0p5_f2 pfet_g5v0d10v5_w100_l20p2_f8
BOUND_SIZES := bound_nfet_01v8_finger bound_pfet_01v8_two_fingers bound_nfet_03v3_nvt_24_fingers bound_pair \
	bound_pair_long bound_mirror_row bound_tgate bound_capmim_units bound_capmim_large bound_stage_clamp
PUMP_SIZES := pump_c1p pump_c2p5 pump_c10p pump_stages23 pump_stages45 pump_c20p pump_c4p6 pump_c4p625 \
	pump_stages23_c1p
PRIM_LAYOUTS := $(TYPED:%=build/%.gds) \
	$(foreach cell,$(SIZES) $(STAGE_SIZES) $(DEVICE_SIZES) $(BOUND_SIZES) $(PUMP_SIZES),build/prims/$(cell).gds)
CENTROID_PAIRS := build/pair build/pair_ptap_ring build/prims/pair_centroid_pfet_01v8 \
	build/prims/pair_centroid_native_16 build/prims/pair_centroid_narrow build/prims/pair_centroid_nfet_01v8_lvt

.PHONY: all stage schematics prims pump xcp5.gds drc lvs pex spec faults rings centroids signoff test study study-table \
	study-fit start-table clean

all: stage schematics prims pump

$(BIN)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/python -m pip install --quiet --upgrade pip
	$(BIN)/python -m pip install --quiet -e '.[test]'
	touch $@

build/xcp_stage.gds: $(BIN)/installed $(SOURCES)
	$(GAULAY) cell xcp_stage -o build/xcp_stage

# the stages of the chosen design, at the sizes that the study gives them
build/xcp5_stage%.gds build/xcp5_stage%.spice: $(BIN)/installed $(SOURCES) gaulay/model/branch_reference.csv
	$(GAULAY) cell xcp5_stage --stage $* -o build/xcp5_stage$*

stage: build/xcp_stage.gds $(STAGES)

build/xcp5_%.spice: $(BIN)/installed $(SOURCES) gaulay/model/branch_reference.csv
	$(GAULAY) schematic xcp5 --design $* -o $@

schematics: $(SCHEMATICS)

# the whole pump, by the call as users type it
build/xcp5.gds build/xcp5.spice build/xcp5.pins &: $(BIN)/installed $(SOURCES) gaulay/model/branch_reference.csv
	$(BIN)/python -c "from gaulay.blocks import xcp; xcp(stages=(3, 4, 5), cfly=5e-12).write('build/xcp5')"

pump xcp5.gds: build/xcp5.gds

# one check of the pump's sign-off at a time
drc lvs pex spec faults: stage schematics pump
	signoff run signoff/xcp5.toml --only $@

# the primitives: the commands as the users typed them, then the fixed list of sizes that
# the sign-off judges, each under a name of its own, with the stage and each MOS device
# drawn alone at sizes across what their generators accept, and whole pumps across the
# flying capacitances and stage lists that xcp() accepts
build/prims.made: $(SOURCES) | $(BIN)/installed
	rm -rf build/prims $(PRIM_LAYOUTS)
	$(GAULAY) prim pair --dev nfet_03v3_nvt --w 20 --l 0.5 --fingers 8 --style cc -o build/pair.gds
	$(GAULAY) prim capmim --dev cap_mim_m3_1 --c 5p --dummies 1
	$(GAULAY) prim ring --kind ptap --around pair
	$(GAULAY) prim mirror --dev pfet_01v8_lvt --l 0.35 --ratio 1:4
	$(GAULAY) prim tgate
	$(GAULAY) prim pair --dev nfet_01v8 --w 4 --l 0.15 --fingers 2 --style id -o build/prims/pair_interdigitated_nfet_01v8
	$(GAULAY) prim pair --dev pfet_01v8 --w 8 --l 0.5 --fingers 4 --dummies 2 -o build/prims/pair_centroid_pfet_01v8
	$(GAULAY) prim pair --dev nfet_03v3_nvt --w 40 --l 0.5 --fingers 16 --dummies 0 -o build/prims/pair_centroid_native_16
	$(GAULAY) prim pair --dev pfet_01v8_lvt --w 6 --l 0.35 --fingers 6 --style id -o build/prims/pair_interdigitated_pfet_01v8_lvt
	$(GAULAY) prim pair --dev nfet_01v8 --w 1.68 --l 0.15 --fingers 4 -o build/prims/pair_centroid_narrow
	$(GAULAY) prim pair --dev nfet_01v8_lvt --w 8 --l 0.15 --fingers 8 -o build/prims/pair_centroid_nfet_01v8_lvt
	$(GAULAY) prim mirror --dev nfet_01v8 --l 0.5 --ratio 1:1 -o build/prims/mirror_nfet_01v8_1to1
	$(GAULAY) prim mirror --dev nfet_01v8 --l 0.5 --ratio 1:3 -o build/prims/mirror_nfet_01v8_1to3
	$(GAULAY) prim mirror --dev nfet_01v8 --l 0.5 --ratio 1:8 -o build/prims/mirror_nfet_01v8_1to8
	$(GAULAY) prim mirror --dev pfet_g5v0d10v5 --l 0.5 --ratio 1:2 -o build/prims/mirror_pfet_g5v0d10v5_1to2
	$(GAULAY) prim mirror --dev nfet_01v8_lvt --l 0.15 --ratio 1:4 -o build/prims/mirror_nfet_01v8_lvt_1to4
	$(GAULAY) prim mirror --dev nfet_01v8 --l 0.5 --ratio 2:5 -o build/prims/mirror_nfet_01v8_2to5
	$(GAULAY) prim mirror --dev pfet_01v8_lvt --w 6 --l 0.35 --ratio 3:4 -o build/prims/mirror_pfet_01v8_lvt_3to4
	$(GAULAY) prim mirror --dev pfet_01v8 --w 5 --l 0.15 --fingers 10 --ratio 5:3 --dummies 0 -o build/prims/mirror_pfet_01v8_5to3_bare
	$(GAULAY) prim capmim --c 0.5p -o build/prims/capmim_small
	$(GAULAY) prim capmim --c 1p --rows 2 --columns 2 -o build/prims/capmim_2x2
	$(GAULAY) prim capmim --c 2p --columns 3 --dummies 2 -o build/prims/capmim_two_rings
	$(GAULAY) prim capmim --c 5p --rows 2 --columns 5 --dummy-width 2.5 --bottom rows -o build/prims/capmim_pump
	$(GAULAY) prim capmim --c 0.25p --rows 3 --columns 3 --dummy-width 1 -o build/prims/capmim_narrow_dummies
	$(GAULAY) prim capmim --c 1p --rows 2 --columns 2 --dummies 0 -o build/prims/capmim_bare
	$(GAULAY) prim tgate --dev-n nfet_01v8 --dev-p pfet_01v8 --wn 2 --wp 2 --ln 0.15 --lp 0.15 --fingers-n 1 --fingers-p 1 -o build/prims/tgate_thin
	$(GAULAY) prim tgate --dev-n nfet_01v8 --dev-p pfet_01v8_lvt --wn 4 --wp 8 --ln 0.15 --lp 0.35 --fingers-p 4 -o build/prims/tgate_lvt
	$(GAULAY) prim tgate --dev-n nfet_01v8_lvt --dev-p pfet_01v8_lvt --wn 6 --wp 12 --ln 0.15 --lp 0.35 --fingers-n 3 \
		--fingers-p 4 -o build/prims/tgate_nfet_01v8_lvt
	$(GAULAY) prim tgate --wn 20 --wp 20 --ln 0.6 --lp 0.6 --fingers-n 4 --fingers-p 4 -o build/prims/tgate_wide
	$(GAULAY) prim tgate --wn 9 --wp 15 --fingers-n 3 --fingers-p 5 -o build/prims/tgate_odd
	$(GAULAY) prim ring --kind ntap --around build/pair -o build/prims/ring_ntap_pair
	$(GAULAY) prim ring --kind ptap --around build/$(MIRROR) -o build/prims/ring_ptap_mirror
	$(GAULAY) cell xcp_stage --wn 20 --wp 40 --fingers-n 4 --fingers-p 4 --cfly 2p -o build/prims/stage_wn20_wp40_four_fingers
	$(GAULAY) cell xcp_stage --wn 5 --wp 10 --fingers-n 1 --fingers-p 2 --cfly 1p -o build/prims/stage_wn5_wp10_one_finger
	$(GAULAY) cell xcp_stage --wn 0.42 --wp 0.42 --fingers-n 1 --fingers-p 1 --cfly 0.5p --cboost 0.25p --wclamp 0.42 \
		-o build/prims/stage_minimum
	$(GAULAY) cell xcp_stage --wn 120 --wp 120 --fingers-n 12 --fingers-p 12 --cfly 10p --cboost 2p -o build/prims/stage_maximum
	$(GAULAY) cell xcp_stage --wn 15 --wp 50 --fingers-n 3 --fingers-p 5 --ln 0.905 --lp 20.2 --lclamp 20.2 --cfly 3.3p \
		-o build/prims/stage_longest
	$(GAULAY) cell xcp_stage --wn 36 --wp 64 --fingers-n 6 --fingers-p 8 --ln 0.6 --lp 1 --cfly 8p --wclamp 3 --lclamp 2 \
		--clamp vout --clamp-body well -o build/prims/stage_clamp_vout_well
	$(GAULAY) cell xcp_stage --wn 35 --wp 77 --fingers-n 7 --fingers-p 11 --cfly 6p --cboost 1p --clamp vout \
		-o build/prims/stage_odd_fingers
	$(GAULAY) cell xcp_stage --wn 5.04 --wp 5.04 --fingers-n 12 --fingers-p 12 --cfly 1p -o build/prims/stage_narrow_fingers
	$(GAULAY) cell xcp_stage --wn 60 --wp 120 --fingers-n 12 --fingers-p 10 --cfly 8p -o build/prims/stage_study_largest
	$(GAULAY) cell xcp_stage --wn 0.84 --wp 1.68 --fingers-n 2 --fingers-p 2 --lp 0.5 --cfly 0.5p --clamp-body well \
		-o build/prims/stage_two_narrow_fingers
	$(GAULAY) cell xcp_stage --cfly 6.75f --cboost 6.75f -o build/prims/stage_smallest_capacitors
	$(GAULAY) cell xcp_stage --cboost 50f --clamp vout -o build/prims/stage_small_boost
	$(GAULAY) device mos --dev nfet_01v8 --w 0.42 --l 0.15 --fingers 1 -o build/prims/nfet_01v8_w0p42_l0p15_f1
	$(GAULAY) device mos --dev nfet_01v8 --w 10 --l 0.15 --fingers 4 -o build/prims/nfet_01v8_w10_l0p15_f4
	$(GAULAY) device mos --dev nfet_01v8 --w 120 --l 20.2 --fingers 12 -o build/prims/nfet_01v8_w120_l20p2_f12
	$(GAULAY) device mos --dev nfet_01v8_lvt --w 0.42 --l 0.15 --fingers 1 -o build/prims/nfet_01v8_lvt_w0p42_l0p15_f1
	$(GAULAY) device mos --dev nfet_01v8_lvt --w 12 --l 0.5 --fingers 3 -o build/prims/nfet_01v8_lvt_w12_l0p5_f3
	$(GAULAY) device mos --dev nfet_01v8_lvt --w 120 --l 20.2 --fingers 10 -o build/prims/nfet_01v8_lvt_w120_l20p2_f10
	$(GAULAY) device mos --dev pfet_01v8 --w 0.42 --l 0.15 --fingers 1 -o build/prims/pfet_01v8_w0p42_l0p15_f1
	$(GAULAY) device mos --dev pfet_01v8 --w 6 --l 0.15 --fingers 3 -o build/prims/pfet_01v8_w6_l0p15_f3
	$(GAULAY) device mos --dev pfet_01v8 --w 60 --l 4 --fingers 8 -o build/prims/pfet_01v8_w60_l4_f8
	$(GAULAY) device mos --dev pfet_01v8_lvt --w 0.42 --l 0.35 --fingers 1 -o build/prims/pfet_01v8_lvt_w0p42_l0p35_f1
	$(GAULAY) device mos --dev pfet_01v8_lvt --w 25 --l 0.35 --fingers 5 -o build/prims/pfet_01v8_lvt_w25_l0p35_f5
	$(GAULAY) device mos --dev pfet_01v8_lvt --w 120 --l 20.2 --fingers 10 -o build/prims/pfet_01v8_lvt_w120_l20p2_f10
	$(GAULAY) device mos --dev nfet_03v3_nvt --w 0.42 --l 0.5 --fingers 1 -o build/prims/nfet_03v3_nvt_w0p42_l0p5_f1
	$(GAULAY) device mos --dev nfet_03v3_nvt --w 2 --l 0.5 --fingers 2 -o build/prims/nfet_03v3_nvt_w2_l0p5_f2
	$(GAULAY) device mos --dev nfet_03v3_nvt --w 120 --l 0.905 --fingers 12 -o build/prims/nfet_03v3_nvt_w120_l0p905_f12
	$(GAULAY) device mos --dev pfet_g5v0d10v5 --w 0.42 --l 0.5 --fingers 1 -o build/prims/pfet_g5v0d10v5_w0p42_l0p5_f1
	$(GAULAY) device mos --dev pfet_g5v0d10v5 --w 10 --l 0.5 --fingers 2 -o build/prims/pfet_g5v0d10v5_w10_l0p5_f2
	$(GAULAY) device mos --dev pfet_g5v0d10v5 --w 100 --l 20.2 --fingers 8 -o build/prims/pfet_g5v0d10v5_w100_l20p2_f8
	$(GAULAY) device mos --dev nfet_01v8 --w 20 --l 20.2 --fingers 1 -o build/prims/bound_nfet_01v8_finger
	$(GAULAY) device mos --dev pfet_01v8 --w 40 --l 20.2 --fingers 2 -o build/prims/bound_pfet_01v8_two_fingers
	$(GAULAY) device mos --dev nfet_03v3_nvt --w 240 --l 0.905 --fingers 24 -o build/prims/bound_nfet_03v3_nvt_24_fingers
	$(GAULAY) prim pair --dev nfet_01v8 --w 240 --l 0.15 --fingers 24 --style cc --dummies 4 -o build/prims/bound_pair
	$(GAULAY) prim pair --dev pfet_01v8_lvt --w 40 --l 20.2 --fingers 2 --style id --dummies 4 -o build/prims/bound_pair_long
	$(GAULAY) prim mirror --dev nfet_01v8 --w 11 --l 0.15 --ratio 11:13 -o build/prims/bound_mirror_row
	$(GAULAY) prim tgate --dev-n nfet_01v8 --dev-p pfet_01v8 --wn 20 --wp 20 --fingers-n 1 --fingers-p 1 --ln 20.2 --lp 20.2 \
		-o build/prims/bound_tgate
	$(GAULAY) prim capmim --c 0.25p --rows 10 --columns 10 --dummies 1 -o build/prims/bound_capmim_units
	$(GAULAY) prim capmim --c 20p --dummies 3 -o build/prims/bound_capmim_large
	$(GAULAY) cell xcp_stage --wclamp 20 --lclamp 20.2 --clamp vout --clamp-body well -o build/prims/bound_stage_clamp
	$(BIN)/python -c "from gaulay.blocks import xcp; xcp(stages=(3, 4, 5), cfly=1e-12, name='pump_c1p').write('build/prims/pump_c1p')"
	$(BIN)/python -c "from gaulay.blocks import xcp; xcp(stages=(3, 4, 5), cfly=2.5e-12, name='pump_c2p5').write('build/prims/pump_c2p5')"
	$(BIN)/python -c "from gaulay.blocks import xcp; xcp(stages=(3, 4, 5), cfly=10e-12, name='pump_c10p').write('build/prims/pump_c10p')"
	$(BIN)/python -c "from gaulay.blocks import xcp; xcp(stages=(2, 3), cfly=5e-12, name='pump_stages23').write('build/prims/pump_stages23')"
	$(BIN)/python -c "from gaulay.blocks import xcp; xcp(stages=(4, 5), cfly=5e-12, name='pump_stages45').write('build/prims/pump_stages45')"
	$(BIN)/python -c "from gaulay.blocks import xcp; xcp(stages=(3, 4, 5), cfly=20e-12, name='pump_c20p').write('build/prims/pump_c20p')"
	$(BIN)/python -c "from gaulay.blocks import xcp; xcp(stages=(3, 4, 5), cfly=4.6e-12, name='pump_c4p6').write('build/prims/pump_c4p6')"
	$(BIN)/python -c "from gaulay.blocks import xcp; xcp(stages=(3, 4, 5), cfly=4.625e-12, name='pump_c4p625').write('build/prims/pump_c4p625')"
	$(BIN)/python -c "from gaulay.blocks import xcp; xcp(stages=(2, 3), cfly=1e-12, name='pump_stages23_c1p').write('build/prims/pump_stages23_c1p')"
	touch $@

prims: build/prims.made

# own checks on drawn layout
rings: pump stage build/prims.made
	$(BIN)/python -m gaulay.checks.rings build/xcp5.gds $(STAGE_LAYOUTS) $(PRIM_LAYOUTS)

centroids: build/prims.made
	for stem in $(CENTROID_PAIRS); do \
		$(BIN)/python -m gaulay.checks.centroid $$stem.gds --nets gate_a,gate_b || exit 1; \
	done

# The builds run one a core. The pump's sign-off takes most of the time, so the tests, the
# primitives' sign-off and the layout checks all run beside it, each printing when it ends;
# each sign-off runs one simulation or tool a core.
signoff: $(BIN)/installed
	$(MAKE) --no-print-directory -j $(CORES) stage schematics prims pump
	$(MAKE) --no-print-directory -j 2 --output-sync=target pump-signoff prims-signoff
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^ *$$'

test: $(BIN)/installed
	$(MAKE) --no-print-directory -j $(CORES) stage schematics prims pump
	$(MAKE) --no-print-directory -j 5 --output-sync=target pump-signoff tests prims-signoff rings centroids
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^ *$$'

.PHONY: pump-signoff prims-signoff tests
pump-signoff:
	signoff run signoff/xcp5.toml

prims-signoff:
	signoff run signoff/prims.toml

tests:
	$(BIN)/python -m pytest -q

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

# rewrites the committed start table from the extracted pump's load and steps runs at
# every corner, about 15 CPU minutes
start-table: stage schematics pump
	$(BIN)/python -m gaulay.model.start

# these rewrite the committed branch table and hand-model fit, and with them the sizes
study-table: $(BIN)/installed
	$(BIN)/python -m gaulay.model.study table

study-fit: schematics
	$(BIN)/python -m gaulay.model.study fit

clean:
	rm -rf build

# one load run of the extracted pump at tt and 5 stages, whose post script prints the
# balance figure that the sign-off's stretch rows print at every corner, then the check
# on the run's stage nodes, which fails when a node is over the limit
.PHONY: balance
balance: schematics pump
	rm -rf build/balance
	signoff sim signoff/xcp5.toml load --corner tt --samples 0 --at stages=5 --out build/balance
	$(BIN)/python -m gaulay.checks.balance $$(find build/balance/spec/load -name balance.raw)
