# ----------------------------------------------------------------------------
# Makefile : Nyash track-and-hold build, tests and sign-off
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON   ?= python3
CELLS    := nyash_core nyash_amp nyash_bias nyash_driver nyash_trimdac
NETLISTS := $(CELLS:%=build/%.spice)

.PHONY: all setup netlist test signoff check function trim thd-mismatch mismatch-split crossings model-records \
        vtrim-attempts noise-split plots clean

all: netlist layout

# ---------------------------------------------------------------- set-up
# ngspice, xschem, magic, signoff and the PDK come with the machine image;
# each is checked here, because a missing tool must fail the run.
setup:
	$(PYTHON) -m pip install -q -r requirements.txt
	@for tool in ngspice xschem magic klayout signoff patch; do \
	    command -v $$tool > /dev/null || { echo "error: $$tool is not installed"; exit 1; }; \
	done
	@test -d $(PDK_ROOT)/sky130A || { echo "error: no sky130A under $(PDK_ROOT)"; exit 1; }

# ---------------------------------------------------------------- netlists
# A netlist must close its subcircuit, because xschem can exit 0 with a cut file.
netlist: $(NETLISTS)

build/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -o build $<
	@tail -n 1 $@ | grep -q '^\.ends$$' || { echo "error: $@ is incomplete"; rm -f $@; exit 1; }

# ---------------------------------------------------------------- layout
# Magic exits 0 even where the script stops on an error, so the old GDS is
# removed first and the new one must exist.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Every block with a script in layout/ is drawn; each has its configuration
# in signoff/ under the same name.
DRAWN := $(sort $(basename $(notdir $(filter-out layout/common.tcl,$(wildcard layout/*.tcl)))))

.PHONY: layout
layout: $(DRAWN:%=build/%.gds) $(DRAWN:%=build/%_merged.spice)

build/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p build
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/$*.magic.log 2>&1
	@test -s $@ || { echo "error: $@ was not written, see build/$*.magic.log"; exit 1; }

# Magic extracts every finger as its own transistor, which makes the macro's
# transients about four times slower. The macro is simulated from the same
# extraction with parallel fingers and resistor bodies merged; each block's
# own sign-off keeps Magic's netlist as it is.
build/%_merged.spice: build/%.gds build/%.spice signoff/%.toml
	signoff extract signoff/$*.toml
	$(PYTHON) -m nyash.merge build/extracted/$*.spice $(MERGE_FLAGS) --out $@

# The trim DAC's nets are static while the macro runs, so the couplings
# under 1 fF among them go to VSS at both ends, which saves about a sixth of
# every transient. VTRIM keeps its total capacitance.
build/nyash_trimdac_merged.spice: MERGE_FLAGS = --ground-below 1e-15

# ---------------------------------------------------------------- tests
test:
	$(PYTHON) -m pytest tests -q

# Every configuration in signoff/ is run whole; only SIGNOFF PASS signs off.
# The macro's run fills every core by itself; the drawn blocks' runs are
# mostly single-threaded DRC and LVS, so they run side by side after it,
# each one's output kept together.
BLOCK_CONFIGS := $(filter-out signoff/nyash.toml %.limits.toml,$(wildcard signoff/*.toml))

signoff: netlist layout
	@status=0; echo "== signoff run signoff/nyash.toml"; \
	signoff run signoff/nyash.toml || status=1; \
	$(MAKE) --no-print-directory -k -j $(words $(BLOCK_CONFIGS)) -O \
	    $(BLOCK_CONFIGS:signoff/%.toml=signoff-run-%) || status=1; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

signoff-run-%:
	@echo "== signoff run signoff/$*.toml"; signoff run signoff/$*.toml

check: test signoff

# ---------------------------------------------------------------- design runs
# The core is simulated from its merged extraction, so every run needs the
# layout as well as the netlists.
function: netlist layout
	signoff sim signoff/nyash.toml function --corner tt

trim: netlist layout
	$(PYTHON) -m nyash.tester --corner tt --record runs/trim.txt
	@cat runs/trim.txt

# ---------------------------------------------------------------- records
# Longer runs than CI allows: thd-mismatch, mismatch-split, crossings,
# vtrim-attempts, noise-split and model-records. Each writes its committed
# record, misses too.
LOCKED_CORNERS := tt,ss_cold,ss_hot,ff_hot,fs_hot

# simulate: run name, sim arguments and the highest exit status let through
# The log is printed once the run ends, because a pipe into tee would hide
# the exit status of signoff sim under /bin/sh.
define simulate
	signoff sim $(2) --out build/signoff/$(1) > build/$(1).log 2>&1; \
	    status=$$?; cat build/$(1).log; test $$status -le $(3) || exit $$status
endef

# record: name, configuration, benches, sim options and make target
# signoff sim exits 1 for a missed row as well as for a failed run, so the
# record writer refuses a row that was not measured or a bench without figures.
define record
	$(call simulate,$(1),$(2) $(3) $(4),1)
	$(PYTHON) -m nyash.record --out doc/records/$(1).txt --log build/$(1).log \
	    --values build/signoff/$(1)/spec/values.csv --benches $(3) \
	    --command "make $(5) (signoff sim $(2) $(3) $(4))"
endef

CROSSINGS := ss_cold_lo,ff_hot_hi,sf_hot,fs_cold,fs_hot_hi
CROSSING_BENCHES := driver trimdac pm function settle thd powerdown

# 30 samples at tt and at the two hot corners, one record each; one corner
# alone is make thd-mismatch-fs_hot and so on
thd-mismatch: thd-mismatch-fs_hot thd-mismatch-ff_hot thd-mismatch-tt

thd-mismatch-%: netlist layout
	$(call record,thd_mismatch_$*,benches/thd_mismatch.toml,thd,--corner $* --samples 30,thd-mismatch-$*)

# Static bow at fs_hot with mismatch in one device group at a time
mismatch-split: netlist layout
	$(call record,mismatch_split,benches/split.toml,mismatch_split,--corner fs_hot --samples 16,mismatch-split)

crossings: netlist layout
	$(call record,crossings,benches/crossings.toml,$(CROSSING_BENCHES),--corner $(CROSSINGS) --samples 0,crossings)
	$(call record,crossings_core,benches/crossings_core.toml,core_hold,--corner $(CROSSINGS),crossings)

# Attempts at the VTRIM deviation: the design as built, then the trim DAC
# with every string segment four times wider and with twice the filter
# capacitor. Each variant netlist is made from the built one and must differ.
build/attempts/nyash_trimdac_string_quarter.spice: build/nyash_trimdac.spice
	@mkdir -p build/attempts
	sed 's/ mult=2 m=2$$/ mult=8 m=8/' $< > $@
	@test $$(grep -c ' mult=8 m=8$$' $@) -eq 64 || { echo "error: $@ has not 64 wider segments"; rm -f $@; exit 1; }

build/attempts/nyash_trimdac_filter_double.spice: build/nyash_trimdac.spice
	@mkdir -p build/attempts
	sed 's/cap_mim_m3_1 W=22 L=22 /cap_mim_m3_1 W=31 L=31 /' $< > $@
	@grep -q 'cap_mim_m3_1 W=31 L=31 ' $@ || { echo "error: $@ has no larger filter"; rm -f $@; exit 1; }

vtrim-attempts: netlist layout build/attempts/nyash_trimdac_string_quarter.spice \
                build/attempts/nyash_trimdac_filter_double.spice
	$(call record,vtrim_attempt_tau,signoff/nyash.toml,settle trimdac,--corner $(LOCKED_CORNERS) --samples 0,vtrim-attempts)
	$(call record,vtrim_attempt_string,benches/attempts/dac_string_quarter.toml,settle trimdac,--corner $(LOCKED_CORNERS) --samples 0,vtrim-attempts)
	$(call record,vtrim_attempt_filter,benches/attempts/dac_filter_double.toml,settle trimdac,--corner $(LOCKED_CORNERS) --samples 0,vtrim-attempts)

# Output noise in hold with its split by device group
noise-split: netlist layout
	$(call record,noise_split,signoff/nyash.toml,hold_noise,--corner $(LOCKED_CORNERS) --samples 0,noise-split)

# Model records: the model bench at every corner, with transistor feedthrough
# beside the model's from 1 to 20 MHz, then SNDR and THD sweeps of the model
# at tt and at the corner of least SNDR.
model-records: netlist layout
	$(call simulate,model_records,benches/records.toml model_sweep --corner $(LOCKED_CORNERS) --samples 0,0)
	$(PYTHON) -m nyash.sweep --runs build/signoff/model_records/spec/model_sweep --out doc/records \
	    --command "make model-records (signoff sim benches/records.toml model_sweep --corner $(LOCKED_CORNERS) --samples 0)"

# ---------------------------------------------------------------- datasheet
# The curves come from the last `make signoff` and `make model-records`,
# and the offset against trim code from its own run here.
TRIM_CODES := 0,8,16,24,32,40,48,56,63

plots: netlist layout
	signoff sim signoff/nyash.toml offset --corner tt --samples 0 --at trim_code=$(TRIM_CODES) \
	    --out build/signoff/trim_curve
	$(PYTHON) doc/datasheet_plots.py
	$(PYTHON) doc/layout_views.py $(DRAWN)

clean:
	rm -rf build runs
