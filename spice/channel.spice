* channel: the readout channel with its calibration logic

.include chain.spice

.subckt channel in vth vbl clk cal_en hit done trim4 trim3 trim2 trim1 trim0 vdd vss

xchain in vth vbl hold_a cal_a trim4 trim3 trim2 trim1 trim0 peaking1 peaking0 timing elapsed hit bias_ok vdd vss chain
xcontrol clk cal_en hit elapsed bias_ok trim4 trim3 trim2 trim1 trim0 cal_a hold_a done peaking1 peaking0 timing vdd vss control

.ends channel

* control: the calibration logic and its crossings, each through a kit buffer
.subckt control clk cal_en hit elapsed bias_ok trim4 trim3 trim2 trim1 trim0 cal_a hold_a done peaking1 peaking0 timing vdd vss

* crossings into the logic
xbuf_clk clk vss vss vdd vdd clk_b sky130_fd_sc_hd__buf_2
xbuf_enable cal_en vss vss vdd vdd cal_en_b sky130_fd_sc_hd__buf_2
xbuf_hit hit vss vss vdd vdd hit_b sky130_fd_sc_hd__buf_2
xbuf_elapsed elapsed vss vss vdd vdd elapsed_b sky130_fd_sc_hd__buf_2
xbuf_reset bias_ok vss vss vdd vdd reset_b sky130_fd_sc_hd__buf_2
acapture [clk_b reset_b cal_en_b hit_b elapsed_b] [clk_d reset_d cal_en_d hit_d elapsed_d] logic_input

* calibration logic in Icarus; outputs in declaration order, trim and peaking msb first
acalibration [clk_d reset_d cal_en_d hit_d elapsed_d] [trim4_d trim3_d trim2_d trim1_d trim0_d cal_d hold_d done_d peaking1_d peaking0_d timing_d] calibration_logic
adrive [trim4_d trim3_d trim2_d trim1_d trim0_d cal_d hold_d done_d peaking1_d peaking0_d timing_d] [trim4_l trim3_l trim2_l trim1_l trim0_l cal_l hold_l done_l peaking1_l peaking0_l timing_l] logic_output

* crossings out of the logic
xbuf_trim4 trim4_l vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbuf_trim3 trim3_l vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbuf_trim2 trim2_l vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbuf_trim1 trim1_l vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuf_trim0 trim0_l vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbuf_cal cal_l vss vss vdd vdd cal_a sky130_fd_sc_hd__buf_2
xbuf_hold hold_l vss vss vdd vdd hold_a sky130_fd_sc_hd__buf_2
xbuf_done done_l vss vss vdd vdd done sky130_fd_sc_hd__buf_2
xbuf_peaking1 peaking1_l vss vss vdd vdd peaking1 sky130_fd_sc_hd__buf_2
xbuf_peaking0 peaking0_l vss vss vdd vdd peaking0 sky130_fd_sc_hd__buf_2
xbuf_timing timing_l vss vss vdd vdd timing sky130_fd_sc_hd__buf_2
* the bridges stand for the logic's own input and output stages, with 100 ps edges and a threshold at half the supply;
* an unknown output reads low, as it does before the first reset
.model logic_input adc_bridge in_low={vdd/2} in_high={vdd/2}
.model logic_output dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p
.model calibration_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/calibration.vvp"]

.ends control
