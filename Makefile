PYTHON ?= python3
VITOS ?= PYTHONPATH=src $(PYTHON) -m vitos.cli
CELLS := build/cells

SWITCH := switch_n_w0p42_hd
PAIR := diffpair_n_w1p00_l0p50_f4_abba_d1
RING := guardring_p_$(PAIR)

.PHONY: all cells test signoff clean

all: cells

cells: $(CELLS)/$(SWITCH)/$(SWITCH).gds $(CELLS)/$(PAIR)/$(PAIR).gds $(CELLS)/$(RING)/$(RING).gds

GENERATORS := $(wildcard src/vitos/cells/*.py)

$(CELLS)/$(SWITCH)/$(SWITCH).gds: $(GENERATORS)
	$(VITOS) cell switch --w 0.42 --half-dummy

$(CELLS)/$(PAIR)/$(PAIR).gds: $(GENERATORS)
	$(VITOS) cell diffpair --w 1.0 --l 0.5 --fingers 4 --pattern ABBA --dummies 1

$(CELLS)/$(RING)/$(RING).gds: $(CELLS)/$(PAIR)/$(PAIR).gds
	$(VITOS) cell guardring --around $(PAIR) --type p

test:
	$(PYTHON) -m pytest -q tests

signoff: cells
	signoff run signoff/primitives.toml

clean:
	rm -rf build
