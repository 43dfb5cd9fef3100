RTL_SOURCES := rtl/aucuba_cal.sv rtl/aucuba_cal_cosim.sv
STDCELL_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
IVERILOG_FLAGS := -g2012 -s aucuba_cal_cosim

.PHONY: synth

rtl: build/rtl/aucuba_cal.vvp

build/rtl/aucuba_cal.vvp: $(RTL_SOURCES)
	@mkdir -p build/rtl
	iverilog $(IVERILOG_FLAGS) -o $@ $^

synth: build/rtl/aucuba_cal_synth.v

SYNTH_SCRIPT := read_slang rtl/aucuba_cal.sv; synth -top aucuba_cal; \
    dfflibmap -liberty $(STDCELL_LIBERTY); abc -liberty $(STDCELL_LIBERTY); \
    opt_clean; stat -liberty $(STDCELL_LIBERTY); write_verilog -noattr build/rtl/aucuba_cal_synth.v

build/rtl/aucuba_cal_synth.v: rtl/aucuba_cal.sv
	@mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -p '$(SYNTH_SCRIPT)'
	@sed -n '/ cells$$/,/Chip area/p' build/rtl/synth.log
