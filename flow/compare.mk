#------------------------------------------------------------------------------
# flow/compare.mk -- the FO4 bench and the comparison with the kit
# (specification section 8).
#
#   make fo4              $(B)/compare/fo4.txt and fo4.json: the fan-out-of-4
#                         delay of vaskel_inv_x1 on its extracted netlist (char
#                         extraction) at every corner (char/fo4.py)
#   make compare          $(B)/compare/report.txt: every cell but taps and
#                         fillers against its nearest kit cell in
#                         sky130_fd_sc_hd and sky130_fd_sc_hs at tt
#                         (flow/compare.py; compare * keys in tech/vaskel.tcl)
#   make compare-update   the report kept in the tree as reports/compare.md;
#                         run it on a clean commit (the report names the commit)
#
# What it is: a fragment that the Makefile includes; it uses B, BA, PYTHON.
# What it is not: a gate (no limit is set on the ratios); the unmet list's
# section 8 row reads the report (flow/unmet_rows.txt, rule compare_report).
#------------------------------------------------------------------------------
FO4_CELL    := vaskel_inv_x1
.PHONY: fo4 compare compare-update

$(B)/compare/fo4.json: $(foreach k,sim rc rc1,$(B)/ext/$(FO4_CELL).$(k).status) char/fo4.py char/common.py \
    tech/vaskel.tcl flow/vnumbers.py
	@mkdir -p $(@D)
	@rm -f $@
	@$(PYTHON) char/fo4.py --build $(BA) --out $(BA)/compare

fo4: $(B)/compare/fo4.json

# The report is a file of the build, made by `make prereqs` too, so that the
# unmet list of every test run reads it (its section 8 row clears only when
# the report has a line per cell and kit library).  It is kept when the
# comparison finds a problem (its own FAIL line says which), as the unmet
# list, not make, judges it; `make compare` prints it and fails on FAIL.
$(B)/compare/report.txt: $(B)/compare/fo4.json flow/compare.py char/liberty.py char/cells.json tech/vaskel.tcl \
    flow/vnumbers.py $(wildcard lib/*.lib)
	@$(PYTHON) flow/compare.py --fo4 $(B)/compare/fo4.json --out $@ > /dev/null || true
	@test -s $@

PREREQS     += $(B)/compare/report.txt

compare: $(B)/compare/report.txt
	@cat $<
	@tail -n1 $< | grep -q '^compare: PASS'

# remade from scratch (FO4 too), on a clean tree only: both name the commit they ran on
compare-update:
	@git diff --quiet HEAD || { echo "compare-update: the tree differs from its commit; commit first"; exit 1; }
	@rm -f $(B)/compare/fo4.json $(B)/compare/report.txt
	@$(MAKE) -s --no-print-directory $(B)/compare/report.txt
	@{ echo "# Comparison with the kit"; echo; \
	   echo "Written by \`make compare-update\`: a copy of build/compare/report.txt, which it remade with the FO4 figures; its first lines name the commit they ran on."; \
	   echo; echo '```'; cat $(B)/compare/report.txt; echo '```'; } > reports/compare.md
	@tail -n1 $(B)/compare/report.txt
