* thetalin serial test register for the chip bench, RTL run in Icarus through d_cosim

* Model card of the RTL image and the kit's buffer cells
* The build writes it with the absolute paths of the vvp image and of the
* cell library under PDK_ROOT, because ivlng opens its path from the working
* directory of ngspice. This include is found relative to this file, wherever
* the deck runs.
.include ../build/rtl/thetalin_serial_cosim.inc

* Register, bridges and output buffers
* The input bridge has a single threshold (in_low = in_high). A band between
* them would pass x on every edge, and 0 to x to 1 is two rising edges in Verilog.
.subckt thetalin_logic sclk sdata sle rst_n te trim0 trim1 trim2 trim3 trim4 ven ien vdd vss
+ vth=0.9 vlogic=1.8
ainputs [sclk sdata sle rst_n te] [sclk_d sdata_d sle_d rst_n_d te_d] logic_inputs
aregister [sclk_d sdata_d sle_d rst_n_d te_d]
+ [trim4_d trim3_d trim2_d trim1_d trim0_d ven_d ien_d] thetalin_serial_rtl
aoutputs [trim4_d trim3_d trim2_d trim1_d trim0_d ven_d ien_d]
+ [trim4_a trim3_a trim2_a trim1_a trim0_a ven_a ien_a] logic_outputs
Xtrim0 trim0_a vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
Xtrim1 trim1_a vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
Xtrim2 trim2_a vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
Xtrim3 trim3_a vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
Xtrim4 trim4_a vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
Xven ven_a vss vss vdd vdd ven sky130_fd_sc_hd__buf_2
Xien ien_a vss vss vdd vdd ien sky130_fd_sc_hd__buf_2
.model logic_inputs adc_bridge in_low={vth} in_high={vth} rise_delay=20p fall_delay=20p
.model logic_outputs dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2}
+ t_rise=100p t_fall=100p
.ends thetalin_logic

* Tester frame writer
* Every input stays low until t_power, then sle idles high. rst_n is released
* at t_reset and one frame (bit 7 clear, sel, code) is written from t_start,
* MSB first, data changing on the falling edge of sclk. te is held at
* te_level from t_power to t_te_end.
.subckt serial_writer sclk sdata sle rst_n te vss
+ code=1 sel=0 te_level=0 vio=1.8 rsource=50 edge=0.5n period=20n
+ t_power=50n t_reset=70n t_start=90n t_te_end=1
.param word={32*sel + code}
.func frame_bit(n) {vio*(floor(word/2**n) - 2*floor(word/2**(n + 1)))}
.func slot(n) {t_start + n*period}
.param t_latch={slot(8) + period/2}

Vsclk sclk_source vss PULSE(0 {vio} {slot(0) + period/2 - edge/2} {edge} {edge}
+ {period/2 - edge} {period} 8)
Vsdata sdata_source vss PWL(0 0
+ {slot(0) - edge/2} 0 {slot(0) + edge/2} {frame_bit(7)}
+ {slot(1) - edge/2} {frame_bit(7)} {slot(1) + edge/2} {frame_bit(6)}
+ {slot(2) - edge/2} {frame_bit(6)} {slot(2) + edge/2} {frame_bit(5)}
+ {slot(3) - edge/2} {frame_bit(5)} {slot(3) + edge/2} {frame_bit(4)}
+ {slot(4) - edge/2} {frame_bit(4)} {slot(4) + edge/2} {frame_bit(3)}
+ {slot(5) - edge/2} {frame_bit(3)} {slot(5) + edge/2} {frame_bit(2)}
+ {slot(6) - edge/2} {frame_bit(2)} {slot(6) + edge/2} {frame_bit(1)}
+ {slot(7) - edge/2} {frame_bit(1)} {slot(7) + edge/2} {frame_bit(0)}
+ {slot(8) - edge/2} {frame_bit(0)} {slot(8) + edge/2} 0)
Vsle sle_source vss PWL(0 0 {t_power} 0 {t_power + edge} {vio}
+ {slot(0) - period/2} {vio} {slot(0) - period/2 + edge} 0
+ {t_latch} 0 {t_latch + edge} {vio})
Vrst rst_n_source vss PWL(0 0 {t_reset} 0 {t_reset + edge} {vio})
Vte te_source vss PWL(0 0 {t_power} 0 {t_power + edge} {te_level*vio}
+ {t_te_end} {te_level*vio} {t_te_end + edge} 0)

Rsclk sclk_source sclk {rsource}
Rsdata sdata_source sdata {rsource}
Rsle sle_source sle {rsource}
Rrst rst_n_source rst_n {rsource}
Rte te_source te {rsource}
.ends serial_writer
