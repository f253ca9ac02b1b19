rtl/mpclk_sync.sv
rtl/mpclk_search.sv
rtl/mpclk_lockdet.sv
rtl/mpclk_dutycal.sv
rtl/mpclk_trimdec.sv
rtl/mpclk_regs.sv
rtl/mpclk_sequencer.sv
rtl/mpclk_logic.sv
