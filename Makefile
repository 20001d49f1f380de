KIT ?= sky130
WORKERS ?= 2
BLOCK ?= sqloop
PYTHON ?= .venv/bin/python
CONFIG = signoff/$(BLOCK)_$(KIT).toml
RUNS = build/signoff/$(BLOCK)_$(KIT)

# the configurations under signoff/, as BLOCK_KIT, and their kits, which are those that jalquad.kit knows
CONFIGS = $(sort $(patsubst signoff/%.toml,%,$(filter-out %.limits.toml,$(wildcard signoff/*.toml))))
KITS = $(sort $(foreach config,$(CONFIGS),$(lastword $(subst _, ,$(config)))))
comma := ,
empty :=
space := $(empty) $(empty)
listed = $(subst $(space),$(comma)$(space),$(strip $(1)))

# names read from the configuration. This uses the system's python3, because the set-up may not have run yet.
configured = $(shell python3 -c 'import sys, tomllib; table = tomllib.load(open(sys.argv[1], "rb")); print(*($(1)))' $(CONFIG))
UNBUILT = $(call configured,cell["name"] for cell in table.get("cell") or () if not cell.get("layout"))
BENCHES = $(call configured,bench["name"] for bench in table.get("bench") or ())

# Stop before any set-up or build when a goal's configuration or kit does not exist, or its block is not built.
ifneq ($(filter signoff drc lvs pex sim datasheet mc,$(MAKECMDGOALS)),)
ifeq ($(wildcard $(CONFIG)),)
$(error BLOCK=$(BLOCK) and KIT=$(KIT) name no configuration $(CONFIG); the configurations, as BLOCK_KIT, are $(call listed,$(CONFIGS)))
endif
endif
ifneq ($(filter build signoff drc lvs pex sim closure rules datasheet proof analysis sizing bias bound schematic mc crossings,$(MAKECMDGOALS)),)
ifneq ($(words $(KIT)) $(filter $(KITS),$(KIT)),1 $(strip $(KIT)))
$(error KIT='$(KIT)' is not a known kit; the known kits are $(call listed,$(KITS)))
endif
endif
ifneq ($(filter drc lvs pex sim datasheet mc,$(MAKECMDGOALS)),)
ifneq ($(UNBUILT),)
$(error $(call listed,$(UNBUILT)) is not built on $(KIT) yet: $(CONFIG) names no layout)
endif
endif
ifneq ($(filter mc,$(MAKECMDGOALS)),)
ifeq ($(filter mc,$(BENCHES)),)
$(error make mc runs the mc bench, and $(CONFIG) has none; its benches are $(call listed,$(BENCHES)))
endif
endif

.PHONY: setup build test signoff drc lvs pex sim mc closure rules datasheet proof analysis sizing bias headroom schematic bound crossings

setup: .venv/installed

.venv/installed: pyproject.toml
	python3 -m venv --system-site-packages .venv
	.venv/bin/pip install -q -e ".[test]"
	touch $@

build: setup
	$(PYTHON) -m jalquad.build --kit $(KIT)

test: setup
	$(PYTHON) -m pytest -q

signoff: build
	signoff run $(CONFIG)

# each goal keeps its own run folder, because every signoff run empties its folder first
drc lvs pex: build
	signoff run $(CONFIG) --only $@ --out $(RUNS).$@

sim: build
	signoff run $(CONFIG) --only spec --out $(RUNS).sim

# The mc bench over SAMPLES samples at its rows' corners, or at CORNERS such as CORNERS=tt,ss_cold. signoff sim exits 1
# where a row is missed and 2 where it cannot run, so exit 1 goes on to the summary, which refuses any run that
# signoff voided.
SAMPLES = 300
mc: build
	signoff sim $(CONFIG) mc --samples $(SAMPLES) -j $(WORKERS)$(if $(CORNERS), --corner $(CORNERS)) --out $(RUNS).mc; test $$? -le 1
	$(PYTHON) -m jalquad.measure.montecarlo $(CONFIG) $(RUNS).mc --samples $(SAMPLES)

closure: build
	$(PYTHON) -m jalquad.rules.guardring build/$(KIT)/$(BLOCK).gds $(BLOCK) --kit $(KIT)

# the project's own IHP rules, LU.b and the wide-metal spacing, on every SG13G2 layout
rules: build
	@test "$(KIT)" = sg13g2 || { echo "make rules: the project's own rules are IHP rules; use KIT=sg13g2" >&2; exit 2; }
	for gds in build/$(KIT)/*.gds; do $(PYTHON) -m jalquad.rules.ihp $$gds || exit 1; done

# the latest whole run's figures, which make signoff leaves in $(RUNS)
datasheet: setup
	$(PYTHON) -m jalquad.datasheet $(CONFIG) $(RUNS) --utilisation --out doc/$(BLOCK)_$(KIT).md --made-by "make signoff BLOCK=$(BLOCK) KIT=$(KIT)"

# the extracted squaring loop and multiplier against the numpy model at tt
PROOF = sqloop mul4q
proof: build
	for block in $(PROOF); do \
	    signoff extract signoff/$${block}_$(KIT).toml $$block && \
	    $(PYTHON) -m jalquad.analysis.proof $$block --kit $(KIT) || exit 1; \
	done

# doc/analysis.md from the squaring loop's proof
analysis: proof
	$(PYTHON) -m jalquad.analysis.document build/analysis/sqloop_$(KIT).json --out doc/analysis.md

# mul4q's sizes on the study's schematic at every locked corner, with the mc bench's samples. signoff sim exits 1 where
# a row is missed, which the study reports.
REDESIGN = build/$(KIT)/redesign/mul4q.spice
schematic: setup
	$(PYTHON) -m jalquad.analysis.schematic --kit $(KIT) --out $(REDESIGN)
	signoff sim signoff/mul4q_$(KIT).toml dc ac thd mc --schematic -D schematic=$(REDESIGN) -j $(WORKERS) --out build/signoff/mul4q_$(KIT).schematic; test $$? -le 1

# The sizing study of mul4q, from ngspice runs at every corner and its schematic's run above. On SKY130 it adds the
# layout's extracted wiring to its poles, and sets the redesign beside the layout's latest whole run, which make signoff
# BLOCK=mul4q leaves, and the first layout's record. On SG13G2 it takes the schematic alone, runs the mc bench at 300
# samples as well, and sets its rows beside SKY130's, from make schematic KIT=sky130 and that whole run.
sizing: $(if $(filter sky130,$(KIT)),build) schematic
	$(if $(filter sky130,$(KIT)),signoff extract signoff/mul4q_sky130.toml mul4q)
	$(PYTHON) -m jalquad.analysis.sizing --kit $(KIT) --workers $(WORKERS) --out doc/sizing_$(KIT).md

# the bias direction study of sqloop, which weighs its bottom feed against top-fed variants; on SKY130 the sizing
# study holds its own
bias: setup
	@test "$(KIT)" = sg13g2 || { echo "make bias: SKY130's bias direction study is part of make sizing; use KIT=sg13g2" >&2; exit 2; }
	$(PYTHON) -m jalquad.analysis.bias --kit $(KIT) --workers $(WORKERS) --out doc/bias_$(KIT).md

# the mirror speed-accuracy constant of the kit's devices, into doc/bound.toml, and doc/bound.md for every kit there
bound: setup
	$(PYTHON) -m jalquad.analysis.bound --kit $(KIT) --workers $(WORKERS)

# the bias pair's headroom on both kits, from single devices and from the built sqloop
headroom: setup
	$(PYTHON) -m jalquad.build --kit sky130
	$(PYTHON) -m jalquad.build --kit sg13g2
	$(PYTHON) -m jalquad.analysis.headroom --out doc/headroom.md

# each block's nominal bench on its layout at every crossing of the process, supply, temperature and passive corners,
# into doc/crossings_$(KIT).md, with WORKERS runs at once on one core each
crossings: build
	$(PYTHON) -m jalquad.analysis.crossings --kit $(KIT) --workers $(WORKERS)
