# ----------------------------------------------------------------------------
# Makefile : Nyash track-and-hold build, tests and sign-off
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON   ?= python3
CELLS    := nyash_core nyash_amp nyash_bias nyash_driver nyash_trimdac
NETLISTS := $(CELLS:%=build/%.spice)

.PHONY: all setup netlist test signoff check function trim clean

all: netlist

# ---------------------------------------------------------------- set-up
# ngspice, xschem, signoff and the PDK come with the machine image; each is
# checked here, because a missing tool must fail the run.
setup:
	$(PYTHON) -m pip install -q -r requirements.txt
	@for tool in ngspice xschem signoff patch; do \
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

# ---------------------------------------------------------------- tests
test:
	$(PYTHON) -m pytest tests -q

# Every configuration in signoff/ is run whole; only SIGNOFF PASS signs off.
signoff: netlist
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

clean:
	rm -rf build runs
