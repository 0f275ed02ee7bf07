# Datasheet: docs/datasheet.md and its plots (docs/plot_*.png) from one named sign-off run.
# Included by the top Makefile; run from the repository root.
#   make datasheet RUN=build/signoff/thule RUN_NAME="the clean-clone CI run of commit abc1234"
# RUN is a whole `signoff run` folder, or several `signoff sim` folders (globs allowed, quoted);
# RUN_NAME says which run it is, and the datasheet names it. The layout's picture
# (docs/bgr_layout.png) comes from `make layout-png`. A run without the data that a table or a
# plot needs fails, and nothing is written.

RUN      ?= build/signoff/thule
RUN_NAME ?=

datasheet:
	@test -n "$(RUN_NAME)" || { echo 'datasheet: give RUN_NAME="words naming the run"'; exit 1; }
	$(PYTHON) tools/datasheet.py --name "$(RUN_NAME)" $(RUN)
