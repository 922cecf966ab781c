# Stands in for the stock flow. FAKE_FLOW=fail stops it, FAKE_ROUTE names the route metrics it leaves.
RESULTS_DIR = $(WORK_HOME)/results
LOG_DIR = $(WORK_HOME)/logs
CORNERS ?= slow fast
SLOW_LIB_FILES = slow.lib
FAST_LIB_FILES = fast.lib
SDC_FILE = constraint.sdc

finish:
	@test "$(FAKE_FLOW)" != fail || { echo "flow stopped"; exit 1; }
	mkdir -p $(LOG_DIR)
	if [ -n "$(FAKE_ROUTE)" ]; then cp "$(FAKE_ROUTE)" $(LOG_DIR)/5_2_route.json; fi

print-%:
	@echo '$*: $($*)'
