JOBS ?= $(shell nproc)
TECAPA = bin/tecapa

.PHONY: all characterise thresholds cv write design check plots samples signoff test unit bench shape clean

all: characterise thresholds cv write design check plots

characterise:
	$(TECAPA) characterise --jobs $(JOBS)

# V_H and V_L of the own cells at every corner
thresholds:
	$(TECAPA) thresholds --jobs $(JOBS)

# capacitance against input voltage of the own cells and sg13g2_inv_1 at tt
cv:
	$(TECAPA) cv --corner tt --jobs $(JOBS)

write:
	$(TECAPA) write

# pictures and datasheets from the measured tables and this build's own checks; no simulation
plots:
	$(TECAPA) plots

# the adder mapped onto the written cells of each corner, timed by OpenSTA, with its SDF
design:
	$(TECAPA) synth --corner tt --corner ss --corner ff
	$(TECAPA) sta --corner tt --corner ss --corner ff

# the committed models in liberty/: every built cell at every built corner, judged by every own
# check, with their datasheets and the pictures of doc/plots; a cell that fails characterisation is
# listed as left out by the sample step
samples:
	-$(TECAPA) characterise --jobs $(JOBS)
	$(TECAPA) thresholds --jobs $(JOBS)
	$(TECAPA) cv --corner tt --jobs $(JOBS)
	$(TECAPA) sample --jobs $(JOBS)

check:
	$(TECAPA) check all --jobs $(JOBS)
	$(TECAPA) check dc-thresholds --jobs $(JOBS)
	$(TECAPA) check cv-window --corner tt --jobs $(JOBS)
	$(TECAPA) check sdf --corner tt --corner ss --corner ff
	$(TECAPA) check paths --corner tt --corner ss --corner ff --jobs $(JOBS)

signoff:
	signoff run signoff/tecapa.toml
	$(TECAPA) check signoff-edge

# the library's input edge, decks/input_edge.csv, from its stage at tt; signoff/tecapa.toml's
# waveform must then be given the same points
shape:
	$(TECAPA) shape --jobs $(JOBS)

unit:
	tclsh tests/all.tcl

test:
	JOBS=$(JOBS) bash tests/run

bench:
	JOBS=$(JOBS) bash tests/bench

clean:
	rm -rf build
