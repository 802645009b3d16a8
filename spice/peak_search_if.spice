* peak_search under d_cosim, with the kit's buffers on every output
*
* The caller includes the kit's sg13g2_stdcell SPICE and defines the d_cosim
* model, with the path to the image from scripts/build_rtl.tcl, for example
*   .model peak_search_rtl d_cosim simulation="ivlng" delay=50p
*   + sim_args=["$ROOT/build/rtl/peak_search.vvp"]
* ngspice lowercases that string, so the path must be in lower case.
* vsupply sets the logic levels of the bridges and should follow vdd.

.subckt peak_search_if clk rst_n enable decide code3 code2 code1 code0 track_a track_b swap strobe done
+ clock_gated vdd vss
+ vsupply=1.2

* Bridges switch at half supply. XSPICE would default to 1 ns delays and edges.
.model peak_search_sense adc_bridge in_low={vsupply/2} in_high={vsupply/2} rise_delay=10p fall_delay=10p
.model peak_search_drive dac_bridge out_low=0 out_high={vsupply} out_undef={vsupply/2} t_rise=100p t_fall=100p

asense [%vd(clk vss) %vd(rst_n vss) %vd(enable vss) %vd(decide vss)]
+ [clk_d rst_n_d enable_d decide_d] peak_search_sense

* Port order is MSB first, as in peak_search_cosim
alogic [clk_d rst_n_d enable_d decide_d]
+ [clock_gated_d code3_d code2_d code1_d code0_d track_a_d track_b_d swap_d strobe_d done_d] peak_search_rtl

adrive [code3_d code2_d code1_d code0_d track_a_d track_b_d swap_d strobe_d done_d]
+ [%vd(code3_a vss) %vd(code2_a vss) %vd(code1_a vss) %vd(code0_a vss) %vd(track_a_a vss)
+ %vd(track_b_a vss) %vd(swap_a vss) %vd(strobe_a vss) %vd(done_a vss)] peak_search_drive

* The machine's clock after its gate, for the bench to count. It drives
* nothing in the IP.
aclock [clock_gated_d] [%vd(clock_gated vss)] peak_search_drive

xbuffers code3_a code2_a code1_a code0_a track_a_a track_b_a swap_a strobe_a done_a
+ code3 code2 code1 code0 track_a track_b swap strobe done vdd vss peak_search_buffers

.ends peak_search_if

* Output buffers, apart so that a bench can drive them without the logic
.subckt peak_search_buffers code3_a code2_a code1_a code0_a track_a_a track_b_a swap_a strobe_a done_a
+ code3 code2 code1 code0 track_a track_b swap strobe done vdd vss
* code drives the bank switches and strobe the StrongARM clock, so they get the double strength
xbuf_code3 code3 code3_a vdd vss sg13g2_buf_2
xbuf_code2 code2 code2_a vdd vss sg13g2_buf_2
xbuf_code1 code1 code1_a vdd vss sg13g2_buf_2
xbuf_code0 code0 code0_a vdd vss sg13g2_buf_2
xbuf_track_a track_a track_a_a vdd vss sg13g2_buf_1
xbuf_track_b track_b track_b_a vdd vss sg13g2_buf_1
xbuf_swap swap swap_a vdd vss sg13g2_buf_1
xbuf_strobe strobe strobe_a vdd vss sg13g2_buf_2
xbuf_done done done_a vdd vss sg13g2_buf_1
.ends peak_search_buffers
