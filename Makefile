# ----------------------------------------------------------------------------
# Makefile    eurus-quadra build, benches and sign-off
# ----------------------------------------------------------------------------

CONFIG  := signoff/eurus_quadra.toml
CORNER  ?= tt
PYTHON  ?= python3
BUILD   := build

VA_SOURCES := $(wildcard veriloga/*.va)
VA_MODELS  := $(patsubst veriloga/%.va,$(BUILD)/osdi/%.osdi,$(VA_SOURCES))

.PHONY: all build test signoff check loop pll_settle qvco_tune div_chain cp_check bias_check lock clean

all: build

# ---------------------------------------------------------------- build
build: $(VA_MODELS)

$(BUILD)/osdi/%.osdi: veriloga/%.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# ---------------------------------------------------------------- tests
test: build
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# ---------------------------------------------------------------- sign-off
signoff: build
	signoff run $(CONFIG)

check: test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

lock:
	rsync -rl --exclude pending ../shared/lock/ .

# ---------------------------------------------------------------- one bench at one corner
loop pll_settle qvco_tune: build
	signoff sim $(CONFIG) $@ --corner $(CORNER)

div_chain cp_check bias_check: build
	signoff sim bench/blocks.toml $@ --corner $(CORNER)

clean:
	rm -rf $(BUILD)
