# PIGSAC column ADC

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CONFIG := signoff/column.toml
CELLS := sample_hold swap vi_pair feedback comparator
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SEED ?= 1

.PHONY: all netlists typ testmode corners mc model inl balance logic flow test pytest signoff pending clean
all: netlists rtl layout

include rtl/rtl.mk
include layout/layout.mk

# SCHEMATIC NETLISTS
# xschem needs a ~/.xschem folder, and runs started together need an in-memory undo buffer.
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o build/xschem $< > build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }

# ENGINEERING TARGETS
typ: all
	signoff sim $(CONFIG) typ --corner typ | tee build/typ.log
	@sed -n 's/.*count=\([0-9]*\).*/count = \1/p' build/typ.log

testmode: all
	signoff sim $(CONFIG) testmode --corner typ --samples 2 --seed $(SEED) | tee build/testmode.log

corners: all
	signoff sim $(CONFIG) sweep

mc: all
	signoff sim $(CONFIG) testmode --samples 40

model: all
	signoff sim $(CONFIG) model --corner typ --samples 40 --out build/model
	@grep -E '^(row|model_offset)' build/model/spec/values.csv | sed 's/,/\t/g'

# The record of the last run, failures too, is written to doc/model_inl.rst.
INL_DOC := doc/model_inl.rst
inl: all
	@status=0; signoff sim $(CONFIG) inl --corner typ,slow,fast,cold > build/inl.log 2>&1 || status=$$?; \
	{ echo "Model INL at N = 1024"; echo "====================="; echo; \
	  echo "Run on $$(date -u +%Y-%m-%d) with \`\`signoff sim $(CONFIG) inl --corner typ,slow,fast,cold\`\`, exit status $$status. This file is written by \`\`make inl\`\`."; \
	  echo; echo "::"; echo; sed 's/^/    /' build/inl.log; } > $(INL_DOC); cat build/inl.log; exit $$status

# Loop balance and systematic shift at four inputs, typical
balance: all
	signoff sim $(CONFIG) balance --corner typ | tee build/balance.log

logic:
	signoff sim $(CONFIG) logic

# PLACE AND ROUTE
flow:
	python3 benches/flow.py

# TESTS
test: pytest
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

pytest:
	python3 -m pytest -q tests

# The drawn blocks' configurations run beside the column's, which fills every core for over an hour
# and idles some of them in its last runs and its fault runs. Each block writes its own log, printed
# after the column's output; every configuration's time is printed.
BLOCK_CONFIGS := $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	@mkdir -p build/ci; pids=""; for config in $(BLOCK_CONFIGS); do \
		log=build/ci/$$(basename $$config .toml).log; \
		{ started=$$(date +%s); code=0; signoff run $$config -j $$(nproc) > $$log 2>&1 || code=1; \
		  echo "$$config: $$(( $$(date +%s) - started )) s" >> $$log; exit $$code; } & pids="$$pids $$!"; \
	done; \
	status=0; started=$$(date +%s); signoff run $(CONFIG) -j $$(nproc) || status=1; \
	echo "$(CONFIG): $$(( $$(date +%s) - started )) s"; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(BLOCK_CONFIGS); do cat build/ci/$$(basename $$config .toml).log; done; exit $$status

pending:
	@echo "PENDING (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build spec
