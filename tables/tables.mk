TABLE_CORNERS := tt_027C_1v80 ss_105C_1v71 ff_n40C_1v89
TABLE_COMMON := tables/corners.py tables/ngspice_run.py
TABLE_FILES := $(foreach corner,$(TABLE_CORNERS),build/tables/gmid_pfet_01v8_$(corner).csv build/tables/delay_$(corner).csv)

.PHONY: tables
# one ngspice run at a time, also under make -j
.NOTPARALLEL: tables

tables: $(TABLE_FILES)

# gmid.py writes the nfet tables of the corner too, the pfet one last
build/tables/gmid_pfet_01v8_%.csv: tables/gmid.py $(TABLE_COMMON)
	$(PYTHON) tables/gmid.py --corner $*

build/tables/delay_%.csv: tables/delay.py $(TABLE_COMMON)
	$(PYTHON) tables/delay.py --corner $*
