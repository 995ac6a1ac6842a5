# ----------------------------------------------------------------------------
# Makefile : Nyash track-and-hold build, tests and sign-off
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON   ?= python3
CELLS    := nyash_core nyash_amp nyash_bias nyash_driver nyash_trimdac
NETLISTS := $(CELLS:%=build/%.spice)

.PHONY: all setup netlist test signoff check function trim thd-mismatch crossings clean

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

.PHONY: layout
layout: build/nyash_core.gds build/nyash_core_merged.spice

build/nyash_core.gds: layout/nyash_core.tcl
	@mkdir -p build
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/nyash_core.magic.log 2>&1
	@test -s $@ || { echo "error: $@ was not written, see build/nyash_core.magic.log"; exit 1; }

# Magic extracts every finger as its own transistor, which makes the macro's
# transients about four times slower. The macro is simulated from the same
# extraction with parallel fingers merged; the core's own sign-off keeps
# Magic's netlist as it is.
build/nyash_core_merged.spice: build/nyash_core.gds build/nyash_core.spice
	signoff extract signoff/nyash_core.toml
	$(PYTHON) -m nyash.merge build/extracted/nyash_core.spice --out $@

# ---------------------------------------------------------------- tests
test:
	$(PYTHON) -m pytest tests -q

# Every configuration in signoff/ is run whole; only SIGNOFF PASS signs off.
signoff: netlist layout
	@status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

check: test signoff

# ---------------------------------------------------------------- design runs
function: netlist
	signoff sim signoff/nyash.toml function --corner tt

trim: netlist
	$(PYTHON) -m nyash.tester --corner tt --record runs/trim.txt
	@cat runs/trim.txt

# ---------------------------------------------------------------- records
# Longer runs than CI allows. Each writes its committed record, misses too.
# record: name, configuration, benches and sim options
define record
	signoff sim $(2) $(3) $(4) --out build/signoff/$(1) | tee build/$(1).log
	$(PYTHON) -m nyash.record --out doc/records/$(1).txt --log build/$(1).log \
	    --values build/signoff/$(1)/spec/values.csv \
	    --command "make $(5) (signoff sim $(2) $(3) $(4))"
endef

CROSSINGS := ss_cold_lo,ff_hot_hi,sf_hot,fs_cold
CROSSING_BENCHES := driver trimdac pm function settle thd

thd-mismatch: netlist layout
	$(call record,thd_mismatch,signoff/nyash.toml,thd,--corner tt --samples 30,thd-mismatch)

crossings: netlist layout
	$(call record,crossings,benches/crossings.toml,$(CROSSING_BENCHES),--corner $(CROSSINGS) --samples 0,crossings)
	$(call record,crossings_core,benches/crossings_core.toml,core_hold,--corner $(CROSSINGS),crossings)

clean:
	rm -rf build runs
