PYTHON ?= python3
VITOS ?= PYTHONPATH=src $(PYTHON) -m vitos.cli
CELLS := build/cells
GENERATORS := $(wildcard src/vitos/cells/*.py)
BLOCKS := build/blocks
COMPARATOR := $(BLOCKS)/oos_comparator/oos_comparator.gds
TWO_STAGE := oos_comparator_two_stage
BENCH_SOURCES := $(wildcard src/vitos/bench/*.py src/vitos/bench/*.toml src/vitos/bench/templates/*.j2)

.PHONY: all cells block two-stage two-stage-extract benches check-layout check-layout-block check-layout-two-stage \
	test signoff signoff-comparator clean

all: cells block

# cell NAME, ARGUMENTS: one primitive drawn by vitos
define cell
CELL_LIST += $(CELLS)/$(1)/$(1).gds
$(CELLS)/$(1)/$(1).gds: $(GENERATORS)
	$(VITOS) cell $(2)
endef

# ring TYPE, INNER: a guard ring around a cell listed above
define ring
CELL_LIST += $(CELLS)/guardring_$(1)_$(2)/guardring_$(1)_$(2).gds
$(CELLS)/guardring_$(1)_$(2)/guardring_$(1)_$(2).gds: $(CELLS)/$(2)/$(2).gds
	$(VITOS) cell guardring --around $(2) --type $(1)
endef

# the cells in signoff/primitives.toml
$(foreach type,n p,\
  $(eval $(call cell,diffpair_$(type)_w0p42_l0p15_f2_abab_d0,diffpair --w 0.42 --l 0.15 --fingers 2 --pattern ABAB --dummies 0 --type $(type)))\
  $(eval $(call cell,diffpair_$(type)_w0p42_l0p15_f2_abab_d1,diffpair --w 0.42 --l 0.15 --fingers 2 --pattern ABAB --dummies 1 --type $(type)))\
  $(eval $(call cell,diffpair_$(type)_w1p00_l0p50_f4_abba_d1,diffpair --w 1.0 --l 0.5 --fingers 4 --pattern ABBA --dummies 1 --type $(type)))\
  $(eval $(call cell,diffpair_$(type)_w2p00_l1p00_f8_abba_d2,diffpair --w 2.0 --l 1.0 --fingers 8 --pattern ABBA --dummies 2 --type $(type)))\
  $(eval $(call cell,diffpair_$(type)_w10p00_l4p00_f16_abba_d2,diffpair --w 10.0 --l 4.0 --fingers 16 --pattern ABBA --dummies 2 --type $(type)))\
  $(eval $(call cell,switch_$(type)_w0p42,switch --w 0.42 --type $(type)))\
  $(eval $(call cell,switch_$(type)_w0p42_hd,switch --w 0.42 --half-dummy --type $(type)))\
  $(eval $(call cell,switch_$(type)_w1p00,switch --w 1.0 --type $(type)))\
  $(eval $(call cell,switch_$(type)_w1p00_hd,switch --w 1.0 --half-dummy --type $(type)))\
  $(eval $(call cell,switch_$(type)_w10p00,switch --w 10.0 --type $(type)))\
  $(eval $(call cell,switch_$(type)_w10p00_hd,switch --w 10.0 --half-dummy --type $(type)))\
  $(eval $(call cell,mirror_$(type)_r1to4_w1p00_l1p00_cc,mirror --ratio 1:4 --w 1.0 --l 1.0 --centroid --type $(type)))\
  $(eval $(call cell,mirror_$(type)_r1to1_w0p42_l0p15_cc,mirror --ratio 1:1 --w 0.42 --l 0.15 --centroid --type $(type)))\
  $(eval $(call cell,mirror_$(type)_r2to3_w2p00_l0p50_cc,mirror --ratio 2:3 --w 2.0 --l 0.5 --centroid --type $(type)))\
  $(eval $(call cell,mirror_$(type)_r1to15_w10p00_l4p00,mirror --ratio 1:15 --w 10.0 --l 4.0 --type $(type))))

$(foreach value,20 50 400,\
  $(eval $(call cell,cappair_c$(value)f_cc_sh,cappair --c $(value)f --centroid --shield)))
$(eval $(call cell,cappair_c50f,cappair --c 50f))
$(eval $(call cell,cappair_c50f_cc,cappair --c 50f --centroid))
$(eval $(call cell,cappair_c50f_sh,cappair --c 50f --shield))

# the comparator's own sizes that the lists above leave out
$(eval $(call cell,diffpair_p_w2p00_l0p40_f4_abba_d1,diffpair --w 2.0 --l 0.4 --fingers 4 --pattern ABBA --dummies 1 --type p))
$(eval $(call cell,diffpair_n_w0p48_l1p00_f2_abab_d1,diffpair --w 0.48 --l 1.0 --fingers 2 --pattern ABAB --dummies 1 --type n))
$(eval $(call cell,diffpair_n_w0p42_l1p00_f2_abab_d1,diffpair --w 0.42 --l 1.0 --fingers 2 --pattern ABAB --dummies 1 --type n))
$(eval $(call cell,diffpair_n_w1p00_l1p00_f4_abba_d1,diffpair --w 1.0 --l 1.0 --fingers 4 --pattern ABBA --dummies 1 --type n))
$(eval $(call cell,cappair_c25f_cc_sh,cappair --c 25f --centroid --shield))
$(eval $(call cell,switch_n_w2p00,switch --w 2.0 --type n))

# A1, A2 and the latch of the two-stage comparator, drawn from the block modules too
$(eval $(call cell,preamp,preamp))
$(eval $(call cell,preamp2,preamp --stage 2))
$(eval $(call cell,latch,latch))
$(CELLS)/preamp/preamp.gds $(CELLS)/preamp2/preamp2.gds $(CELLS)/latch/latch.gds: $(wildcard src/vitos/blocks/*.py)

$(foreach type,n p,\
  $(foreach inner,diffpair_n_w1p00_l0p50_f4_abba_d1 diffpair_p_w1p00_l0p50_f4_abba_d1 switch_n_w0p42_hd switch_p_w0p42_hd,\
    $(eval $(call ring,$(type),$(inner)))))
$(eval $(call ring,p,preamp))
$(eval $(call ring,p,preamp2))
$(eval $(call ring,p,latch))

cells: $(CELL_LIST)

# the comparator's schematic and layout, at its signed-off tail current and storage capacitance
# variant NAME, ARGUMENTS: the comparator at other options, drawn and checked like the signed-off one
define variant
VARIANTS += $(BLOCKS)/oos_comparator_$(1)/oos_comparator_$(1).gds
$(BLOCKS)/oos_comparator_$(1)/oos_comparator_$(1).gds: $(GENERATORS) $(wildcard src/vitos/blocks/*.py)
	$(VITOS) block oos_comparator $(2)
endef

$(foreach ibias,1 4,$(foreach cos,20 30,\
  $(eval $(call variant,i$(ibias)p0u_c$(cos)f,--ibias $(ibias)u --cos $(cos)f))))

block: $(COMPARATOR) $(VARIANTS)

$(COMPARATOR): $(GENERATORS) $(wildcard src/vitos/blocks/*.py)
	$(VITOS) block oos_comparator

# the current floorplan attempt of the two-stage comparator, its variants, and its netlist as signoff extracts it
# Each block writes its A1 into build/cells too. We draw that cell first, so that the block finds it in
# place and leaves it alone, because two variants at one tail current would otherwise write it at once.

# stage IBIAS: A1 at a tail current that only the variants use
define stage
$(CELLS)/preamp_i$(1)p0u/preamp_i$(1)p0u.gds: $(GENERATORS) $(wildcard src/vitos/blocks/*.py)
	$(VITOS) cell preamp --ibias $(1)u
endef

# two_stage_variant IBIAS, COS: the floorplan at the corners of its options, for the drawn checks
define two_stage_variant
TWO_STAGE_VARIANTS += $(BLOCKS)/$(TWO_STAGE)_i$(1)p0u_c$(2)f/$(TWO_STAGE)_i$(1)p0u_c$(2)f.gds
$(BLOCKS)/$(TWO_STAGE)_i$(1)p0u_c$(2)f/$(TWO_STAGE)_i$(1)p0u_c$(2)f.gds: $(GENERATORS) $(wildcard src/vitos/blocks/*.py) \
		| $(CELLS)/preamp_i$(1)p0u/preamp_i$(1)p0u.gds
	$(VITOS) block $(TWO_STAGE) --ibias $(1)u --cos $(2)f
endef

$(foreach ibias,1 16,\
  $(eval $(call stage,$(ibias)))\
  $(foreach cos,20 50,$(eval $(call two_stage_variant,$(ibias),$(cos)))))

two-stage: $(BLOCKS)/$(TWO_STAGE)/$(TWO_STAGE).gds $(TWO_STAGE_VARIANTS)

$(BLOCKS)/$(TWO_STAGE)/$(TWO_STAGE).gds: $(GENERATORS) $(wildcard src/vitos/blocks/*.py) | $(CELLS)/preamp/preamp.gds
	$(VITOS) block $(TWO_STAGE)

two-stage-extract: build/extracted/$(TWO_STAGE).spice

build/extracted/$(TWO_STAGE).spice: $(BLOCKS)/$(TWO_STAGE)/$(TWO_STAGE).gds signoff/$(TWO_STAGE).toml
	signoff extract signoff/$(TWO_STAGE).toml $(TWO_STAGE)

# the decks under benches/ are generated and committed; this renders them again
benches: $(BENCH_SOURCES)
	PYTHONPATH=src $(PYTHON) -m vitos.bench.render

check-layout: cells block
	PYTHONPATH=src $(PYTHON) -m vitos.layoutcheck $(CELL_LIST) $(COMPARATOR) $(VARIANTS)

check-layout-block: block
	PYTHONPATH=src $(PYTHON) -m vitos.layoutcheck $(COMPARATOR)

# the two-stage floorplan on its own; check-layout leaves it out until the floorplan passes
check-layout-two-stage: two-stage
	PYTHONPATH=src $(PYTHON) -m vitos.layoutcheck $(BLOCKS)/$(TWO_STAGE)/$(TWO_STAGE).gds $(TWO_STAGE_VARIANTS)

test:
	$(PYTHON) -m pytest -q tests

signoff: cells block
	signoff run signoff/primitives.toml
	signoff run signoff/oos_comparator.toml

signoff-comparator: cells block
	signoff run signoff/oos_comparator.toml

clean:
	rm -rf build
