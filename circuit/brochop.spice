* brochop top level: the readout and its start-up trim logic
* G1, G0: gain 00 = 40 dB, 01 = 46 dB, 10 = 54 dB, 11 = 60 dB, static pins
.subckt brochop vdd vss inp inn outp outn clk en g1 g0 ibias done code4 code3 code2 code1 code0

Xreadout inp inn outp outn clk ibias short_in int_rst gm_en latch_clk d0 d1 d2 d3 d4 cmp g1 g0 vdd vss readout

* trim_sar, co-simulated in Icarus from build/trim_sar.vvp
Ato_logic [clk en cmp] [clk_d en_d cmp_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
Atrim [clk_d en_d cmp_d] [short_d rst_d gm_d latch_d done_d d4_d d3_d d2_d d1_d d0_d] trim_sar
.model trim_sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/trim_sar.vvp"]
Afrom_logic [short_d rst_d gm_d latch_d done_d d4_d d3_d d2_d d1_d d0_d] [short_in int_rst gm_en latch_clk done_l d4 d3 d2 d1 d0] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

* output pins
Xb_done done_l done done_unused vdd vss buffer
Xb_code4 d4 code4 code4_unused vdd vss buffer
Xb_code3 d3 code3 code3_unused vdd vss buffer
Xb_code2 d2 code2 code2_unused vdd vss buffer
Xb_code1 d1 code1 code1_unused vdd vss buffer
Xb_code0 d0 code0 code0_unused vdd vss buffer
.ends brochop
