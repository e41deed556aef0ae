# kitebridge: benches, tests and sign-off
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= function
CORNER ?= tt
SAMPLES ?= 0

.PHONY: demo test pytest rules extract signoff sim gmid blocks tfsweep mirror daoffset dacm crossings trimcodes yield records clean

# the whole circuit at tt: f and duty against gamma and R_B
demo:
	$(PYTHON) -m kitebridge.bench demo --process tt

test: pytest rules signoff

pytest:
	$(PYTHON) -m pytest -q tests

# our own check of LU.b and the wide-metal spacing rules on the drawn core
rules: layout
	$(PYTHON) -m layout.rules build/gds/kb_igen.gds

# the drawn kb_igen extracted, its parallel fingers merged for the whole-circuit benches
extract: layout
	signoff extract signoff/kb_igen.toml kb_igen
	$(PYTHON) -m layout.merge build/extracted/kb_igen.spice build/extracted/kb_igen_merged.spice

signoff: layout extract
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# one bench at one corner, e.g. make sim BENCH=trimmed CORNER=ss_cold (SAMPLES=5 adds mismatch)
sim:
	signoff sim signoff/kitebridge.toml $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

gmid:
	$(PYTHON) -m kitebridge.gmid --process tt
	$(PYTHON) -m kitebridge.gmid --process ss --temp -40
	$(PYTHON) -m kitebridge.gmid --process ff --temp 125

# runs outside CI; each records its output, failures too, in doc/runs/, under a first line naming the target,
# the commit and what was simulated. A record's recipe runs every bench and fails at the end if any failed.
SHELL := /bin/bash
comma := ,
space := $(subst ,, )
HEADER = echo "\# make $@ at commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- netlist tb kitebridge layout signoff 2>/dev/null || echo ' with uncommitted changes'): $(1)$(if $(2),$(comma)$(2))$(if $(3),$(comma)$(3))$(if $(4),$(comma)$(4))"
SIM = signoff sim tb/blocks.toml
QUIET = 2>&1 | grep -v '^Not a sign-off' || status=1

BLOCK_BENCHES := cmp_delay rbank_code igen_dc igen_stb igen_tf igen_start igen_fast igen_dump integ_turn da_dc da_chop da_stb da_bw da1_start da2_start logic_delay ls_levels
CORNERS := tt ss_cold ff_hot

blocks:
	@mkdir -p doc/runs
	@set -o pipefail; { $(call HEADER,block benches on the schematic netlists); status=0; \
	for bench in $(BLOCK_BENCHES); do \
		$(SIM) $$bench --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 -j 3 $(QUIET); \
	done; exit $$status; } | tee doc/runs/blocks.txt

tfsweep:
	@mkdir -p doc/runs
	@set -o pipefail; { $(call HEADER,kb_igen schematic, every TF code); \
	$(PYTHON) -m kitebridge.tfsweep --process tt ss ff 2>&1; } | tee doc/runs/tfsweep.txt

mirror:
	@mkdir -p doc/runs
	@set -o pipefail; { $(call HEADER,kb_igen schematic, 20 mismatch samples); status=0; \
	$(SIM) igen_dc --corner tt --samples 20 -j 2 $(QUIET); exit $$status; } | tee doc/runs/mirror.txt

daoffset:
	@mkdir -p doc/runs
	@set -o pipefail; { $(call HEADER,kb_da1 schematic, 100 mismatch samples, every group alone and all together); \
	status=0; $(SIM) da_offset_share --corner tt --samples 100 -j 4 $(QUIET); exit $$status; } | tee doc/runs/daoffset.txt

# input range and saturation margins of both transconductors at the supply ends
dacm:
	@mkdir -p doc/runs
	@set -o pipefail; { $(call HEADER,kb_da1 and kb_da2 schematics at 3.0 and 3.6 V); status=0; \
	for corner in ss_cold ff_hot; do $(SIM) da_cm --corner $$corner --at vdd=3.0,3.6 -j 2 $(QUIET); done; \
	for bench in da1_sat da2_sat; do for corner in $(CORNERS); do \
		$(SIM) $$bench --corner $$corner --at vdd=3.0,3.6 -j 2 $(QUIET); \
	done; done; exit $$status; } | tee doc/runs/dacm.txt

CROSSING_BENCHES := igen_dc rbank_code da_dc da_chop integ_turn cmp_delay logic_delay ls_levels

crossings:
	@mkdir -p doc/runs
	@set -o pipefail; { $(call HEADER,block benches on the schematic netlists at the crossings); status=0; \
	for bench in $(CROSSING_BENCHES); do \
		signoff sim tb/crossings.toml $$bench --samples 0 -j 6 $(QUIET); \
	done; exit $$status; } | tee doc/runs/crossings.txt

# the codes that five mismatch samples trim to at the slow and fast corners
trimcodes:
	@mkdir -p doc/runs
	@set -o pipefail; { $(call HEADER,whole circuit on the schematic netlists); status=0; \
	for corner in ss_cold ff_hot; do \
		$(SIM) trimcodes --corner $$corner --samples 5 -j 6 $(QUIET); \
	done; exit $$status; } | tee doc/runs/trimcodes.txt

# the trimmed bench at tt over 20 mismatch samples: k, nonlinearity, f0 after trim and the duty of each part
yield: extract
	@mkdir -p doc/runs
	@set -o pipefail; { $(call HEADER,whole circuit with kb_igen extracted, 20 mismatch samples at tt); status=0; \
	signoff sim signoff/kitebridge.toml trimmed --corner tt --samples 20 -j 5 $(QUIET); \
	$(YIELD_PARTS); exit $$status; } | tee doc/runs/yield.txt

# every part of the trimmed bench's last run, one line each
YIELD_PARTS = echo "\# each part, from build/signoff/kitebridge.sim.trimmed"; \
	for part in $$(ls build/signoff/kitebridge.sim.trimmed/spec/trimmed | sort -V); do \
		echo "$$part: $$(grep -E '^error|^(tf_code|tr_code|f0_err_pct|k_khz|nl_pct|d50_pct|d_gamma_pts) = ' \
			build/signoff/kitebridge.sim.trimmed/spec/trimmed/$$part/command.log | tr '\n' ' ')"; \
	done

records: blocks tfsweep mirror daoffset dacm crossings trimcodes yield

# kb_igen drawn on the kit's PCells (build/gds/kb_igen.gds) and its picture for the datasheet
.PHONY: layout
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/kb_igen.py

# kb_trim through the stock OpenROAD flow in build/flow, with its slack and routing violations
.PHONY: flow
flow:
	$(PYTHON) -m kitebridge.flow

clean:
	rm -rf build

# records of the model at three corners and on 200 sampled parts; trimparts reads the spreads from a signoff
# report (REPORT=path/report.json, default build/signoff/kitebridge/report.json)
.PHONY: linearity allan trimparts plots
linearity:
	@mkdir -p doc/runs
	@set -o pipefail; { $(call HEADER,the model with parameters from block runs on the schematic netlists); $(PYTHON) -m kitebridge.records linearity 2>&1; } | tee doc/runs/linearity.txt

allan:
	@mkdir -p doc/runs
	@set -o pipefail; { $(call HEADER,the model with parameters from block runs on the schematic netlists); $(PYTHON) -m kitebridge.records allan 2>&1; } | tee doc/runs/allan.txt

trimparts:
	@mkdir -p doc/runs
	@set -o pipefail; { $(call HEADER,the model with parameters from block runs on the schematic netlists); $(PYTHON) -m kitebridge.records trimparts $(if $(REPORT),--report $(REPORT)) 2>&1; } | tee doc/runs/trimparts.txt

plots:
	$(PYTHON) doc/plots.py
