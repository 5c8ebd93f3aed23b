TABLE_CORNERS ?= tt_027C_1v80 ss_105C_1v71 ff_n40C_1v89
TABLE_DIR ?= build/tables
TABLE_COMMON := tables/corners.py spice/run.py spice/wrdata.py
TABLE_FILES := $(foreach corner,$(TABLE_CORNERS),$(TABLE_DIR)/gmid_pfet_01v8_$(corner).csv $(TABLE_DIR)/delay_$(corner).csv)

.PHONY: tables
# one ngspice run at a time, also under make -j
.NOTPARALLEL: tables

tables: $(TABLE_FILES)

# gmid.py writes the nfet tables of the corner too, the pfet one last
$(TABLE_DIR)/gmid_pfet_01v8_%.csv: tables/gmid.py $(TABLE_COMMON)
	$(PYTHON) tables/gmid.py --corner $* --output $(TABLE_DIR)

$(TABLE_DIR)/delay_%.csv: tables/delay.py $(TABLE_COMMON)
	$(PYTHON) tables/delay.py --corner $* --output $(TABLE_DIR)
