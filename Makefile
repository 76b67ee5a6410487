PYTHON ?= python3
# numpy's threads would compete with the ngspice runs for the cores
export OPENBLAS_NUM_THREADS = 1
CORES ?= $(shell $(PYTHON) -c "import os; print(len(os.sched_getaffinity(0)))")
# signoff's -j is the smaller of the cores and the free memory in 3 GB slots
JOBS ?= $(shell $(PYTHON) -c "import os; m = int(open('/proc/meminfo').read().split('MemAvailable:')[1].split()[0]) // (3 * 1024 * 1024); print(max(1, min(len(os.sched_getaffinity(0)), m)))")

SAMPLES ?= 40
SA_SAMPLES ?= 1000

.PHONY: all setup size netlists benches layout build signoff test pytest pending corners mc \
	plots crossings hand

all: setup build signoff

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'

size:
	$(PYTHON) -m flux_octet.size

netlists:
	$(PYTHON) -m flux_octet.cli netlists

benches: netlists
	$(PYTHON) -m flux_octet.cli benches

layout:
	$(PYTHON) -m flux_octet.layout

build: netlists benches layout

signoff: build
	signoff run signoff/z8t.toml -j $(JOBS)

corners: netlists layout
	signoff extract signoff/z8t.toml z8t_cell drwb_sa
	$(PYTHON) -m flux_octet.corners corners -j $(CORES)
	$(PYTHON) -m flux_octet.corners corners --block drwb_sa -j $(CORES)
	$(PYTHON) -m flux_octet.corners corners --block z8t_column16 -j $(CORES)

mc: netlists layout
	signoff extract signoff/z8t.toml z8t_cell
	$(PYTHON) -m flux_octet.corners mc -j $(CORES) --samples $(SAMPLES)
	$(PYTHON) -m flux_octet.corners mc --block drwb_sa -j $(CORES) --samples $(SA_SAMPLES)

plots: netlists layout
	signoff extract signoff/z8t.toml z8t_cell
	$(PYTHON) -m flux_octet.plots -j $(CORES) --samples $(SAMPLES)

crossings: netlists layout
	signoff extract signoff/z8t.toml z8t_cell drwb_sa
	$(PYTHON) -m flux_octet.crossings -j $(CORES)

hand: netlists
	$(PYTHON) -m flux_octet.handcheck -j $(CORES)

pytest:
	$(PYTHON) -m pytest -q

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: setup pytest build
	status=0; signoff run signoff/z8t.toml -j $(JOBS) || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status
