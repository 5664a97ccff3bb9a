#------------------------------------------------------------------------------
# flow/xor_unmet.mk -- make targets of the kit-equality XOR gate and the unmet
# list; included from the Makefile after its GATES line, which gives B, BA,
# TOP, PYTHON, CELLS, PDK_ROOT and PDK; FLOW_HOME comes from the environment.
# Not a place for numbers: they are in tech/vaskel.tcl.
#
#   make xor     the KLayout XOR of every cell against sky130_fd_sc_hd and
#                sky130_fd_sc_hs (specification, section 4, item 6);
#                report in $(B)/xor/report.txt, summary line "xor: PASS|FAIL"
#   make unmet   the unmet list (specification, section 6), one "unmet: " row
#                a line; the specification is $(VASKEL_SHARED)/specification.md,
#                else ../shared/specification.md beside the repository
#   make signoff the sign-off report, reports/signoff.md: every gate run on a
#                committed tree, with its summary line and the commit
#   make signoff-ci CI_LOG=F CI_COMMIT=C [CI_HOW=text]
#                its CI section, from the output F of `.ci/run` on a fresh
#                clone of commit C (closing count, wall time, cores)
#   make signoff-check  fails when the report is stale (flow/report.py check)
#------------------------------------------------------------------------------

# the kit's hd cells, and the hs cells of the flow's sky130hs platform
XOR_KIT_HD  = $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
XOR_KIT_HS  = $(FLOW_HOME)/platforms/sky130hs/gds/sky130_fd_sc_hs.gds

.PHONY: xor unmet signoff signoff-ci signoff-check
# a gate of the sign-off: tests/test_gates.py runs every target of GATES
GATES += xor

xor: $(B)/lib/vaskel.gds flow/klayout/xor.py tech/vaskel.tcl
	@# an unset FLOW_HOME would point at a non-kit path: fail rather than compare against nothing
	@test -n "$(FLOW_HOME)" || { echo "xor: FAIL FLOW_HOME is not set (the sky130hs platform's GDS is read from it)"; exit 1; }
	@mkdir -p $(B)/xor
	@$(PYTHON) flow/klayout/xor.py --report $(B)/xor/report.txt --cells "$(CELLS)" \
	    --kit $(XOR_KIT_HD) --kit $(XOR_KIT_HS) $(B)/lib/vaskel.gds

# no prerequisites: the list is printed on every run, whatever else failed.
# tests/run.py adds UNMET_ARGS: its JUnit results and CI's wall time and cores
UNMET_ARGS ?=
unmet:
	@$(PYTHON) flow/unmet.py --root $(TOP) --build $(BA) $(UNMET_ARGS)

# the report is not a gate: it runs them all (flow/report.py)
signoff:
	@$(PYTHON) flow/report.py gates --out reports/signoff.md

# the three values reach the script through the environment, never through the
# shell's parsing of the recipe (a backtick in CI_HOW would run as a command)
signoff-ci: export CI_LOG := $(CI_LOG)
signoff-ci: export CI_COMMIT := $(CI_COMMIT)
signoff-ci: export CI_HOW := $(CI_HOW)
signoff-ci:
	@$(PYTHON) flow/report.py ci --out reports/signoff.md --log "$$CI_LOG" --commit "$$CI_COMMIT" --how "$$CI_HOW"

signoff-check:
	@$(PYTHON) flow/report.py check --out reports/signoff.md
