JOBS ?= $(shell nproc)
TECAPA = bin/tecapa

.PHONY: all characterise write samples check signoff test unit bench clean

all: characterise write

characterise:
	$(TECAPA) characterise --jobs $(JOBS)

write:
	$(TECAPA) write

# the committed Liberty samples of liberty/tt, which signoff compares with the build ([[rebuilt]])
samples:
	$(TECAPA) characterise --corner tt --jobs $(JOBS)
	$(TECAPA) sample --corner tt

check:
	$(TECAPA) check all --jobs $(JOBS)

signoff:
	signoff run signoff/tecapa.toml

unit:
	tclsh tests/all.tcl

test:
	JOBS=$(JOBS) bash tests/run

bench:
	JOBS=$(JOBS) bash tests/bench

clean:
	rm -rf build
