# Sahwo build: netlists from source, benches through signoff

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_FLAGS := -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory; set bus_replacement_char {__}'
BLOCKS := sahwo_core sahwo_bias sahwo_ladder sahwo_tune sahwo_buffer
NETLISTS := $(BLOCKS:%=build/netlist/%.spice)
CONFIG := signoff/sahwo.toml
CORNER ?= tt

.PHONY: all netlists steady tests signoff varactor clean

all: netlists

netlists: $(NETLISTS)

# xschem wants its user folder even when HOME is empty
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) $(XSCHEM_FLAGS) -o build/netlist $< > build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; cat build/netlist/$*.log; exit 1; }

# MAIN JOB: steady point at typical
steady: netlists
	signoff sim $(CONFIG) steady --corner $(CORNER)

# TESTS: pytest, then every configuration whole
tests: netlists
	python3 -m pytest -q tests
	cat signoff/pending
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; signoff run $$config || exit 1; \
	done

# VARACTOR CHARACTERISATION (record in runs/)
varactor:
	python3 bench/varactor.py --out runs/varactor

clean:
	rm -rf build
