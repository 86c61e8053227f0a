# Ecdora: graded SKY130 standard-cell labs.
#   make                 set up the venv, rebuild and sign off every lab, print the summary table
#   make test            run the test suite (pytest)
#   make check CELL=...  rebuild and sign off one lab into build/<cell>/report.json
#   make reports         write reports/fa_comparison.md from the labs' build/<cell>/report.json
#   make labs            list the labs
#   make grade CELL=... [SUBMISSION=file.gds|file.mag]
#                        grade a submission (default: the lab's reference layout) into build/grades/<cell>/
#   make stubs [CELL=...] write labs/<cell>/stub/ (.mag, HANDOUT.md) and build/stubs/<cell>.gds
#   make originality [CELL=...] XOR the labs' layouts against same-width kit cells (exit 1 on a copy)
#   make clean           remove build/

PYTHON ?= python3
VENV   := .venv
BIN    := $(VENV)/bin
STAMP  := $(VENV)/.installed

.PHONY: all check test labs reports clean grade stubs originality

all: $(STAMP)
	$(BIN)/ecdora all

check: $(STAMP)
	@test -n "$(CELL)" || { echo "make check: set CELL=<cell> (see 'make labs')"; exit 2; }
	$(BIN)/ecdora check $(CELL)

test: $(STAMP)
	$(BIN)/python -m pytest -q

grade: $(STAMP)
	@test -n "$(CELL)" || { echo "make grade: set CELL=<cell> (see 'make labs') and SUBMISSION=<file.gds|file.mag>"; exit 2; }
	$(BIN)/ecdora grade $(CELL) $(SUBMISSION)

stubs: $(STAMP)
	$(BIN)/ecdora stub $(CELL)

originality: $(STAMP)
	$(BIN)/ecdora originality $(CELL)

reports: $(STAMP)
	$(BIN)/ecdora reports

labs: $(STAMP)
	@$(BIN)/ecdora labs

$(STAMP): pyproject.toml
	@$(PYTHON) -c 'import sys; sys.exit(sys.version_info < (3, 11))' || \
	  { echo "ecdora needs Python 3.11 or newer as $(PYTHON)"; exit 2; }
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e .
	touch $@

clean:
	rm -rf build
