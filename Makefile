# Ecdora: graded SKY130 standard-cell labs.
#   make                 set up the venv, rebuild and sign off every lab, print the summary table
#   make test            compare every lab's drawn layout with its committed digest, then run the
#                        test suite (pytest)
#   make hashes [CELL=...] the same comparison alone; make hashes WRITE=1 CELL=... writes the digests
#                        of labs signed off as they are (labs/<cell>/layout.sha256)
#   make check CELL=...  rebuild and sign off one lab into build/<cell>/report.json
#   make reports         write reports/<name>.md for the labs that name a comparison (lab.toml compare)
#   make labs            list the labs
#   make grade CELL=... [SUBMISSION=file.gds|file.mag]
#                        grade a submission (default: the lab's reference layout) into build/grades/<cell>/
#   make stubs [CELL=...] write labs/<cell>/stub/ (.mag, HANDOUT.md) and build/stubs/<cell>.gds
#   make originality [CELL=...] XOR the labs' layouts against same-width kit cells (exit 1 on a copy)
#   make views [CELL=...] write labs/<cell>/<cell>.lef, <cell>__tt_025C_1v80.lib, <cell>__ss_100C_1v60.lib
#                        and the datasheet for every lab (Liberty from ngspice: minutes per cell); exit 1
#                        when a lab asked for (default: every lab) does not sign off
#   make datasheets [CELL=...] labs/<cell>/datasheet.md (one printed page), datasheet_tables.md and a
#                        KLayout picture build/<cell>/<cell>.png; exit 1 when a lab asked for has none
#   make block           place and route the ready labs with ORFS (sky130hd) and sign the block off
#                        (router DRC, Magic DRC, LVS, STA tt/ss, picture) into build/block/
#   make temps [CELL=...] the signed-off labs at -40/27/125 C (tt, 1.80 V) against labs/<cell>/datasheet.toml
#                        [temps] bands into build/temps/report.md and reports/temps.md (exit 1 out of band)
#   make lclayout CELL=... run LibreCell lclayout (build/lcvenv) with tech/lclayout_sky130.py into build/<cell>/lclayout/,
#                        record the run in labs/<cell>/lclayout.json (exit 1 without a GDS that signs off)
#   make status          print the rows of goals.toml not yet met (from the tree, the last run, reports/bench.json)
#   make bench [PART=--grading|--suite]
#                        time every lab's grading and the CI suite (fresh clone, empty HOME) on 2 cores
#                        into reports/bench.json and reports/bench.md
#   make clean           remove build/

PYTHON ?= python3
VENV   := .venv
BIN    := $(VENV)/bin
STAMP  := $(VENV)/.installed
LCSTAMP := build/lcvenv/.installed

.PHONY: all check test hashes labs reports clean grade stubs originality views datasheets block temps status bench lclayout

all: $(STAMP)
	$(BIN)/ecdora all

check: $(STAMP)
	@test -n "$(CELL)" || { echo "make check: set CELL=<cell> (see 'make labs')"; exit 2; }
	$(BIN)/ecdora check $(CELL)

test: $(STAMP) $(LCSTAMP)
	@$(BIN)/ecdora hashes || { $(BIN)/ecdora status; exit 1; }
	$(BIN)/python -m pytest -q --durations=30 --junitxml=build/junit.xml

hashes: $(STAMP)
	$(BIN)/ecdora hashes $(if $(WRITE),--write) $(CELL)

grade: $(STAMP)
	@test -n "$(CELL)" || { echo "make grade: set CELL=<cell> (see 'make labs') and SUBMISSION=<file.gds|file.mag>"; exit 2; }
	$(BIN)/ecdora grade $(CELL) $(SUBMISSION)

stubs: $(STAMP)
	$(BIN)/ecdora stub $(CELL)

originality: $(STAMP)
	$(BIN)/ecdora originality $(CELL)

views: $(STAMP)
	$(BIN)/ecdora views $(CELL)

datasheets: $(STAMP)
	$(BIN)/ecdora datasheets $(CELL)

block: $(STAMP)
	$(BIN)/ecdora block

temps: $(STAMP)
	$(BIN)/ecdora temps $(CELL)

reports: $(STAMP)
	$(BIN)/ecdora reports

lclayout: $(STAMP) $(LCSTAMP)
	@test -n "$(CELL)" || { echo "make lclayout: set CELL=<cell> (see 'make labs')"; exit 2; }
	$(BIN)/ecdora lclayout $(CELL)

status: $(STAMP)
	@$(BIN)/ecdora status

bench: $(STAMP)
	$(BIN)/ecdora bench $(PART)

labs: $(STAMP)
	@$(BIN)/ecdora labs

$(STAMP): pyproject.toml
	@$(PYTHON) -c 'import sys; sys.exit(sys.version_info < (3, 11))' || \
	  { echo "ecdora needs Python 3.11 or newer as $(PYTHON)"; exit 2; }
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e .
	touch $@

# lclayout and its packages from PyPI, pinned in pyproject.toml's optional group lclayout
$(LCSTAMP): pyproject.toml $(STAMP)
	$(BIN)/ecdora lclayout --install

clean:
	rm -rf build
