* channel_fixture: the whole channel on its pixel, clocked, with a threshold generator that senses vbl

* every block, of which signoff keeps those that the configuration does not list
.include ../spice/bias.spice
.include ../spice/csa.spice
.include ../spice/scfet_array.spice
.include ../spice/multiplier.spice
.include ../spice/shaper.spice
.include ../spice/discriminator.spice
.include ../spice/trim_dac.spice
.include ../spice/rc_timer.spice
.include ../spice/channel.spice

xchannel in vth vbl clk cal_en hit done trim4 trim3 trim2 trim1 trim0 vdd 0 channel

* pixel: 150 fF with its leakage
xdetector in 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
ileak in 0 {leak}

* test charges: 5 ns steps through a kit capacitor, counted from the source current
rtest charge_source charge_drive 50
xtestcap charge_drive in sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* threshold generator: vbl less the setting, within its own supply, through its output resistance
bthreshold threshold 0 v=max(0, min(v(vdd), v(vbl)-v(setting)))
rthreshold threshold vth 10k

* 10 MHz clock with 1 ns edges through its driver
rclock clock_source clk 50

* levels for the measurements
vninety ninety 0 {0.9*vdd}
vhalf half 0 {0.5*vdd}

.option method=gear
