# ----------------------------------------------------------------------------
# Makefile    eurus-quadra build, benches and sign-off
# ----------------------------------------------------------------------------

CONFIG  := signoff/eurus_quadra.toml
CORNER  ?= tt
LEAD_PS ?= 40
PYTHON  ?= python3
BUILD   := build
comma   := ,

VA_SOURCES := $(wildcard veriloga/*.va)
VA_MODELS  := $(patsubst veriloga/%.va,$(BUILD)/osdi/%.osdi,$(VA_SOURCES))

.PHONY: all build test signoff check loop pll_ten pll_settle qvco_tune model div_chain cp_check bias_check vb_changeover cp_spur crossings lock clean filter_sweep hold_loop loop_worst coupling_sweep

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
# The drawn core signs off on the reduced view of Magic's own extraction,
# which every other bench that holds the QVCO runs too. The logic bench's fits are
# rebuilt beside the core's sign-off, since the run holds the committed ones
# equal to them, and the main run goes on after a failure of either, so that
# one CI run shows every result.
CORE_CONFIG := signoff/qvco_core.toml
# the same cell without the reduced view, whose extraction is Magic's own
MAGIC_CONFIG := bench/core_magic.toml

# signoff gives each of the main run's three faults a third of its cores, and
# each fault reruns its row at three corners, so nine let every fault run its
# corners side by side. On eight cores the benches then run one job over the
# core count, which cost them about 3% more CPU time in the clean-clone CI run
# of 975efd3 and took the faults from about 300 to 177 s.
MAIN_CORES ?= 9

signoff: build extracted
	signoff run $(CORE_CONFIG) -j 2; status=$$?; signoff run $(CONFIG) -j $(MAIN_CORES) && exit $$status

signoff_core: build
	signoff run $(CORE_CONFIG) -j 2

check: test extracted
	$(MAKE) -k -j2 fit signoff_core; status=$$?; signoff run $(CONFIG) -j $(MAIN_CORES) && exit $$status
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

lock:
	rsync -rl --exclude pending ../shared/lock/ .

# ---------------------------------------------------------------- one bench at one corner
loop pll_settle qvco_tune: build extracted
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# The core's end bands on the reduced view that the sign-off judges, and on
# Magic's own extraction
core_tune: build extracted
	signoff sim $(CORE_CONFIG) $@ --corner $(CORNER) -j 1 --out $(BUILD)/sim/core_tune/core_tune-$(CORNER)

core_tune_magic: build extracted
	signoff sim $(MAGIC_CONFIG) core_tune --corner $(CORNER) -j 1 --out $(BUILD)/sim/core_tune/magic-$(CORNER)

pll_ten: build extracted
	signoff sim $(CONFIG) $@ --corner $(CORNER) --at lead_ps=$(LEAD_PS)

model: build extracted
	signoff sim $(CONFIG) $@ --corner $(CORNER) -j 1 --out $(BUILD)/sim/model/model-$(CORNER)

# The loop filter against the whole loop's frequency window, in the model
filter_sweep:
	$(PYTHON) model/filter_sweep.py

div_chain cp_check bias_check vb_changeover: build extracted
	signoff sim bench/blocks.toml $@ --corner $(CORNER)

# hold rising in the settled whole loop, outside CI (about 30 minutes)
hold_loop: build extracted
	signoff sim bench/blocks.toml $@ --corner $(CORNER) -j 1 --out $(BUILD)/sim/hold_loop/$@-$(CORNER)

# ---------------------------------------------------------------- worst release, outside CI
# The whole loop at ss, 1.14 V and -40 C, released with a divided edge just
# after the release and the reference lead ahead of the next one.
loop_worst: build extracted
	signoff sim bench/loop_worst.toml $@ --corner ss -j 1 --out $(BUILD)/sim/loop_worst

# ---------------------------------------------------------------- reference spur
cp_spur: build extracted
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# ---------------------------------------------------------------- crossings, outside CI
# Block benches first, the QVCO last, each at every crossing of the ranges.
crossings: build extracted
	$(PYTHON) bench/crossings.py

# ---------------------------------------------------------------- logic
# The fits run at the three corners side by side, three ngspice runs each
# (FIT_RUNS=1 for one), and land in build/fit: the settled tuning table, the
# block models of the logic bench and the codes that the logic's rules leave
# on them. fit_install copies them to the committed set.
.PHONY: fit fit_install gain_table logic

FIT_CORNERS := tt ss ff
FIT_FILES   := $(foreach corner,$(FIT_CORNERS),qvco_fit_$(corner).svh codes_$(corner).toml tuning_$(corner).toml)

fit:
	$(MAKE) -j3 $(addprefix $(BUILD)/fit/qvco_fit_,$(addsuffix .svh,$(FIT_CORNERS)))

$(BUILD)/fit/qvco_fit_%.svh: bench/fit.py bench/fit.toml FORCE
	@mkdir -p $(@D)
	rm -f $@ $(BUILD)/fit/codes_$*.toml $(BUILD)/fit/tuning_$*.toml
	signoff sim bench/fit.toml fit --corner $* -j 1 --out $(BUILD)/sim/logic/fit-$* \
		> $(BUILD)/fit/fit-$*.log 2>&1 || { cat $(BUILD)/fit/fit-$*.log; exit 1; }
	cp $(BUILD)/sim/logic/fit-$*/spec/fit/$*/codes_$*.toml $(BUILD)/fit/
	cp $(BUILD)/sim/logic/fit-$*/spec/fit/$*/tuning_$*.toml $(BUILD)/fit/
	cp $(BUILD)/sim/logic/fit-$*/spec/fit/$*/qvco_fit_$*.svh $@

fit_install:
	cp $(addprefix $(BUILD)/fit/,$(FIT_FILES)) tb/fit/

gain_table:
	$(PYTHON) tools/gain_table_svh.py

logic:
	$(PYTHON) bench/logic.py

# ---------------------------------------------------------------- logic flow
# The stock OpenROAD flow on rtl/, run in build/flow.
.PHONY: flow

flow:
	bash flow/run.sh $(BUILD)/flow

# ---------------------------------------------------------------- QVCO start-up and frozen codes
# qvco_start runs the five mismatch seeds of its rows. frozen chooses band and
# bias at one end of the temperature range and runs them at the other, at both
# supply ends side by side. Neither folder is the default one, which every
# signoff run empties.
.PHONY: qvco_start quadrature_tail frozen frozen_low frozen_high

qvco_start: build extracted
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 5 -j 2 --out $(BUILD)/sim/qvco_start/$@-$(CORNER)

# The start runs on twenty mismatch samples at one corner (bench/quadrature.toml),
# outside CI: 3,632 CPU s at tt on 9ee93d2. Each call rebuilds the extraction,
# so run the corners one call after another.
TAIL_JOBS ?= 4

quadrature_tail: build extracted
	signoff sim bench/quadrature.toml qvco_start --corner $(CORNER) -j $(TAIL_JOBS) \
		--out $(BUILD)/sim/quadrature/tail-$(CORNER)

frozen: build extracted
	$(MAKE) -j2 frozen_low frozen_high

frozen_low frozen_high: build
	signoff sim bench/qvco_start.toml $@ --corner $(CORNER) -j 1 --out $(BUILD)/sim/frozen/$@-$(CORNER)

# ---------------------------------------------------------------- noise estimate
# The sign-off bench at one corner. NOISE_STEPS="200,100" runs the kicks at
# other steps a cycle, estimate first and check second.
.PHONY: noise
noise: build extracted
	NOISE_STEPS=$(NOISE_STEPS) signoff sim $(CONFIG) noise --corner $(CORNER) -j 1 \
		--out $(BUILD)/sim/noise/noise-$(CORNER)$(if $(NOISE_STEPS),-$(subst $(comma),-,$(NOISE_STEPS)))

# ---------------------------------------------------------------- coupling sweep, outside CI
# The QVCO's start and noise estimate on the extracted core with its four
# coupling capacitors resized for each m in a copy of its netlist (the drawn
# wiring kept) and the Q core's load coils 2% larger. Five runs go side by
# side, each running one ngspice at a time.
# The sweep gates nothing: the table lists every point, failed ones too, and
# the target fails only when a point left no record.
COUPLING_M    ?= 0.1,0.2,0.3,0.4,0.5,0.6
COUPLING_JOBS ?= 5
COUPLING_OUT  := $(BUILD)/sim/coupling/coupling-$(CORNER)

coupling_sweep: build extracted
	-signoff sim bench/coupling.toml coupling_noise coupling_start --corner $(CORNER) \
		--at coupling_m=$(COUPLING_M) -j $(COUPLING_JOBS) --out $(COUPLING_OUT)
	$(PYTHON) bench/coupling.py table $(COUPLING_OUT) $(COUPLING_M)

# ---------------------------------------------------------------- layout
# The QVCO core in Magic, written as build/layout/qvco_core.mag and .gds, then
# Magic's capacitance-only extraction of it and the reduced view that the
# sign-off configuration simulates (build/reduced/qvco_core.spice).
.PHONY: layout layout_png extracted core_tune core_tune_magic signoff_core

layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/qvco_core.tcl
	test -s $(BUILD)/layout/qvco_core.gds

extracted: layout
	signoff extract $(MAGIC_CONFIG) qvco_core --to $(BUILD)/extracted
	$(PYTHON) tools/core_reduce.py --extracted $(BUILD)/extracted/qvco_core.spice \
		--out $(BUILD)/reduced/qvco_core.spice

# The datasheet's picture, with the kit's layer colours.
layout_png: layout
	$(PYTHON_EXE) tools/layout_png.py $(BUILD)/layout/qvco_core.gds doc/img/qvco_core_layout.png

# ---------------------------------------------------------------- datasheet plots
# Each picture from its own run folder. By default the tuning curves come from
# the committed tables, the lock transient from the sign-off run's closed loop
# at tt and the noise from make noise at tt.
.PHONY: plots plot_tuning plot_lock plot_noise

TUNING_DIR ?= tb/fit
LOOP_RUN   ?= $(BUILD)/signoff/eurus_quadra/spec/loop/tt/loop
NOISE_RUN  ?= $(BUILD)/sim/noise/noise-tt/spec/noise/tt

plots: plot_tuning plot_lock plot_noise

plot_tuning:
	$(PYTHON) tools/plot_tuning.py $(TUNING_DIR) doc/img/tuning_curves.png

plot_lock:
	$(PYTHON) tools/plot_lock.py $(LOOP_RUN) doc/img/lock_transient.png

plot_noise:
	$(PYTHON) tools/plot_noise.py $(NOISE_RUN) doc/img/phase_noise.png

FORCE:

clean:
	rm -rf $(BUILD)
