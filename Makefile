# ----------------------------------------------------------------------------
# Makefile    Gilrung simulation and sign-off targets
# ----------------------------------------------------------------------------

CONFIG  := signoff/gilrung.toml
BENCHES := dc settle loop startup pad current psrr function lshift
PYTHON  ?= python3

.PHONY: all sim check signoff pending test clean

all: check

# ----------------------------------------------------------------------------
# Typical-corner benches
# ----------------------------------------------------------------------------
sim:
	@for bench in $(BENCHES); do \
	  echo "== $$bench (tt)"; \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# ----------------------------------------------------------------------------
# Continuous integration
# ----------------------------------------------------------------------------
# The pending list and the linearity cases are printed whatever the verdict,
# and the target then fails if the sign-off run did.
check:
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; \
	$(PYTHON) -m pytest -q tests || status=1; \
	exit $$status

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build spec
