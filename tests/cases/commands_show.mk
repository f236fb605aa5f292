# ----------------------------------------------------------------------
# commands_show.mk      prints the Makefile's cell and corner lists
# ----------------------------------------------------------------------

show-lists:
	@echo "$(BUILT_CELLS)"
	@echo "$(ALL_CORNERS)"
	@echo "$(SAMPLE_CORNERS)"
