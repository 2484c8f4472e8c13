Design review
=============

The plan of the channel was reviewed before any circuit was drawn, and again after the first
review was folded in. Each finding that held is listed here with the case that shows it, its
severity, the change it caused, and the test or run that covers it. Findings of the first review
are numbered 1 to 11, those of the second review S1 to S4.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - A search that keeps each trial bit unless it overshoots stops on the code under the flip
       point, so the residual is 0 to 1 LSB, up to 125 e-.
     - serious
     - The search runs with a half unit that opposes the sign (see S4), so the residual lies
       within half an LSB. The trim DAC is sign-magnitude, so no major carry sits at zero offset.
     - calibration bench, 20 samples at tt, ss_cold and ff_hot (row threshold_error)
   * - 2
     - The LSB is the unit current over the first-stage gm, so it follows kT/q and leaves a
       window fixed in millivolts.
     - minor
     - The LSB is held at or under 1.3 mV at every corner and temperature.
     - calibration bench, figure lsb_mv
   * - 3
     - Leakage that rises from 0 to 50 pA after calibration moves the threshold by about
       143 e- at tt, because the DC gain of the chain equals its pulse area.
     - serious
     - Recalibration on every rising cal_en; the drift per pA goes into the datasheet. A
       baseline holder would trade this for a rate-dependent shift.
     - `make model-drift`, recorded in doc/runs/model_drift.txt (2026-12-21, commit f0b1a2b):
       -2.30, -2.82 and -1.83 e- per pA in the model at tt, ss_cold and ff_hot, and
       -2.29 e- per pA on the transistors at tt, so 50 pA lowers the threshold by about
       115 e- at tt
   * - 4
     - A shared VBL carries the shaper's signal current and the multiplier's reference
       gain of 8, so gain and peaking hang on a buffer's impedance.
     - serious
     - VBL carries no signal current. The shaper's capacitors return to vss and its gain
       network to the separate buffered VBLS.
     - csa_loop, multiplier_loop and shaper_loop benches; pulse and linearity benches
   * - 5
     - The search runs while the SCFET is still settling from power-up, and VG is 100 to
       170 mV low.
     - serious
     - While hold is high, switches tie the csa input to VREF and its output to VTOP. The VG
       replica carries nanoamperes and drives the gates through a follower. The threshold is
       measured 0.5 ms after done.
     - calibration bench (ramps 0.5 ms after done), startup bench
   * - 6
     - A standard PMOS pair at VBL has no headroom at ss_cold.
     - serious
     - Every pair whose inputs sit near VBL is pfet_01v8_lvt, and so is the csa pair at VREF.
       The discriminator's tail stays constant from VBL - 0.45 V to VBL + 0.05 V.
     - startup and channel benches at the real threshold; calibration bench with s held low
       (see S2)
   * - 7
     - VBL had no pin, so an absolute VTH would move the threshold with VBL.
     - serious
     - vbl is a pin, and every threshold generator in the benches senses it.
     - calibration, startup and channel benches
   * - 8
     - Three adjacent votes barely average the shaper noise.
     - minor
     - Votes are 3 clocks apart.
     - search spread printed by the calibration bench from .noise
   * - 9
     - The ENC budget left out the reference noise and the multiplier's noise gain.
     - minor
     - VREF and VBL are filtered; the ENC is simulated with every block, the detector and
       its shot noise.
     - noise bench at 0 and 70 C at every corner (row enc)
   * - 10
     - Pile-up at 1 Mcount/s takes the mean of s 173 mV down.
     - minor
     - The model reports pile-up loss and broadening.
     - the real-number model comes later
   * - 11
     - The calibration bench costs about 14 minutes of CI.
     - minor
     - The clock runs only during each calibration, so the long waits take long steps.
     - CI wall time, recorded in the README

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - S1
     - On a slow supply ramp the search could end at about 1.12 V, and its code would be
       kept at 1.62 V.
     - serious
     - bias_ok, which releases the logic's reset, needs the bias current and a supply above
       the drop of a PMOS diode over VBL, about 1.5 V, and then a 2 us timer. The logic holds
       hold high while in reset.
     - bias_start bench (figure ok_vdd, row supply_detect); `make slow-ramp`, recorded in
       doc/runs/slow_ramp.txt (2026-12-20, circuit of commit f31f381): done at 1.58, 1.52
       and 1.42 V of supply at ss_cold, tt and ff_hot, and threshold errors of 1, 17 and
       51 e- 0.5 ms after the ramp. At ss_cold the detector sits above 90% of the 1.62 V
       supply, so on this ramp done comes 79 us after the 90% point; the row calibration_time is taken on the startup bench's 5 us ramp.
   * - S2
     - The threshold error was measured only with s at its baseline, where the trim was made.
     - serious
     - The calibration bench ramps the threshold again with 12 nA of input current holding s
       about 0.3 V low, subtracts the shift of s, and reports the worse of the two errors.
     - calibration bench (figures baseline_error_e, low_error_e, error_e); at tt the two errors
       of a sample differ by -10 to +4 e- over the 20 samples (`signoff sim` of the calibration
       bench at tt, 2026-12-20)
   * - S3
     - Calibrating with the beam on drives the search to one end of its range, and done
       still rises.
     - serious
     - done falls as soon as a search starts. The beam must be off from power-up or from the
       rise of cal_en until done, as the README's Calibration section says.
     - `make beam-on`, recorded in doc/runs/beam_on.txt (2026-12-20, circuit of commit
       f31f381): code -15 and errors of 1,707, 1,829 and 1,643 e- at tt, ss_cold and ff_hot,
       which is why the rule stands
   * - S4
     - The direction of the half unit was open, and the natural reading leaves 1.5 LSB.
     - serious
     - The half unit is steered opposite to the sign bit, so each trial applies its magnitude
       less one half. The sign is the vote at magnitude zero, and a trial bit stays when the
       vote equals the sign bit.
     - calibration bench

Review of the first circuit
---------------------------

The first whole circuit was run from a clean clone and its netlists, benches and waveforms were
read as at a design review. Findings C1 to C6 are listed with the run that shows each, the
change it caused, and what still stands open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - C1
     - The baseline was still settling during the search. In a power-up run of the channel
       at tt the pico mirror of the bias rose until about 25 us, the SCFET gate fell with it,
       and node a, released at vtop while the gate was high, moved by 10 to 60 mV and
       returned with a time constant near 150 us. The copies carry that motion into x, so s
       moved by 0.3 to 0.8 mV after done. The trimmed errors centred at -36 e-.
     - serious
     - Five causes, each mended (Design notes, Bias). The fixture's threshold generator had
       pulled the references to -0.6 V at power-up; it now stays within its supply. The nano
       diode is held low until the supply and the current are up and the pico units are
       0.42/1, so both mirrors settle within about 5 us. The input sink is one 0.42/18 unit,
       whose chain of nine units had inner nodes that settled in 100 us. The SCFET gate
       follower is 10 um wide, so the replica loop settles in some 8 us, and hold lasts 48
       clocks. The reference filters stay bypassed while cal is high: the string still moves
       for some 3 us after bias_ok, and when a search starts the discriminator's threshold
       node, switched from vth to vbl, moved the filtered vbl by up to 1 mV for the 6 us of
       the filter, so the votes saw up to 0.7 LSB less offset than the ramps (at the crossing
       ff_high_rc_hot an untrimmed -153 e- stayed at code 0 and ended at -118 e-; with the
       bypass it takes code -1 and ends at +33 e-, `signoff sim
       signoff/crossed/crossed.toml calibration --samples 0`, 2026-12-20). Longer settling
       before the votes (8 clocks in place of 4) changed nothing there. A check of the search
       at DC, code by code, was tried as a DC sweep and took too long (Design notes,
       Benches).
     - drift bench, whole channel at every corner: row threshold_drift, the flip 0.5 ms
       after done less the one right after it, at most 30 e-; calibration bench, row
       threshold_error_mean (stretch) for the mean trimmed error. In the `.ci/run` of
       2026-12-20 on commit f31f381 the drift was -0.6, -0.9 and -0.0 e- at tt, ss_cold and
       ff_hot, and the mean trimmed error -0.7, +8.2 and +9.8 e-.
   * - C2
     - CI would take over 150 minutes on 2 cores: the calibration bench was 270 of 312
       CPU-minutes.
     - serious
     - The first 16 us of a calibration run cost 41 s of CPU, against 6 s with the clock
       stopped: with XSPICE devices ngspice lowers trtol to 1, and each 10 MHz cycle costs
       about 0.2 s. The 20-sample threshold bench now runs the bias, multiplier, shaper,
       discriminator and trim DAC with the logic, the copy capacitors at x, for 242 us, with
       no 0.5 ms wait; the drift has its own whole-channel bench, nominal at each corner.
     - `.ci/run` of 2026-12-20 on commit f31f381: 123.1 CPU-minutes of user time and 1.7 of
       system time, 17.2 minutes on 8 cores, so about 62 minutes on 2; `make cpu`, recorded
       in doc/runs/cpu.txt, gives the CPU of every bench, with the calibration bench at three
       quarters of the whole (README, Run times). With the replica timer and the larger
       blocks, and the calibration bench's clock bursts cut to 110 and 102 cycles, the
       `.ci/run` on commit 6109ced took 135.2 CPU-minutes of user time and 1.7 of system time,
       19.7 minutes on 8 cores
   * - C3
     - The 500 kOhm filter resistors of VREF and VBL gave 15.2% of the output noise power at
       tt on the drawn front end (noise_breakdown bench).
     - moderate
     - Each filter is now 2 MOhm in four pieces with 3 pF. The references give 2.63, 2.82
       and 2.33% at tt, ss_cold and ff_hot (`signoff sim signoff/channel.toml
       noise_breakdown --corner tt,ss_cold,ff_hot`, 2026-12-20), and 2.00, 2.25 and 1.69% on
       the circuit of commit 6109ced, whose multiplier and shaper are noisier; the table by
       block is in the Design notes.
     - noise_breakdown bench, judged by no row; ENC rows of the noise bench
   * - C4
     - The trim range covered 2.4 sigma of the untrimmed offset at ss_cold.
     - moderate
     - The calibration bench prints the untrimmed flip by block. The vbls follower's pair went
       from 48/2 to 96/2, and the trim unit to 56 nA, the most that keeps half an LSB under
       71 e- at ss_cold. That left 2.7 to 3.5 sigma in the `.ci/run` of 2026-12-20 on commit
       f31f381. Every input pair on the path is pfet_01v8_lvt, whose mismatch coefficient is
       10.9 mV um, and none can change device for headroom, so each grew: the multiplier's
       pair to 192/1.5 with a 1.5/6 top mirror, the shaper's to 240/2 with a 20/8 mirror and
       a 16 uA tail, the discriminator's to 88/2.8 with its loads and copies degenerated by
       38 kOhm (Design notes, Signal chain). The untrimmed sigma is 376, 439 and 326 e- at
       tt, ss_cold and ff_hot against mean ranges of 1,881, 2,048 and 1,842 e-, so the range
       covers 4.7 to 5.7 sigma. The cost is ENC, up from 125 to 146 e- to 147 to 168 e-. The
       first degenerated discriminator flipped too slowly for a pulse 5 mV over the threshold
       at one crossing; smaller loads and the former 2/8 mirror fixed that (Design notes, Slower flip of the
       degenerated discriminator).
     - calibration bench, row trim_range (sigma at most 480 e-), 20 samples at each corner;
       `.ci/run` of 2026-12-20 on commit 6109ced; startup bench at the crossings
       (`make crossed`)
   * - C5
     - The untrimmed error was one rising ramp 12 to 36 us after power-up, with the
       comparator's delay and the settling of C1 in it.
     - minor
     - The threshold bench powers up with cal_en low and takes the untrimmed flip as the mean
       of a rising and a falling ramp at 5 mV/us, 16 to 56 us after power-up, where the
       baseline of these blocks has settled.
     - calibration bench, figure untrimmed_e
   * - C6
     - Peaking leaves the window at crossed corners: 431 ns for ff at 70 C and 1.62 V with
       high R and C, 230 ns for ss at 0 C and 1.98 V with low R and C.
     - serious
     - Four of the six crossings left 240 to 400 ns (431.2 and 421.2 ns for ff with high R
       and C, 229.5 and 236.3 ns for ss with low R and C); the RC corner moves the peaking by
       some +35% and -26%, more than the window allows even with ideal amplifiers, and part
       of it is the multiplier's r2 and cf2. The ff-against-ss share of 32 ns was not traced.
       The plan's fallback is built: the shaper's four network capacitors take a 2-bit code
       (1.25, 1, 0.75 and 0.5 of the old network), set at start-up from the count of clocks
       while a replica of the shaper's resistor and capacitor rises to 3/4 of the supply
       (Design notes, Peaking at the crossed corners). The count is 23 to 25 with low R and
       C, 31 at tt and 34 to 40 with high R and C. The peaking is 321.4, 345.4 and 288.4 ns
       at tt, ss_cold and ff_hot, and 258.7 to 379.5 ns at the six crossings. The benches
       that hold the controls hold code 1 (README, Results).
     - pulse bench with the logic's start-up, row peaking (`.ci/run` of 2026-12-20 on commit
       6109ced); `make crossed` of 2026-12-20, recorded in doc/runs/crossed.txt, row
       peaking_crossed of signoff/crossed/crossed.toml
   * - C7
     - At 50 pA the power-up search voted while s rang about vbl, 2 to 5 mV at ss_cold.
     - serious
     - 20 uA string; discriminator reads vbl through 200 kOhm; vg sink during hold; wider VBL
       bypass.
     - startup_50pa, row search_settling_50pa; `make powerup`
   * - C8
     - The shaper loop bench held code 1; with code 0, which the timer sets at ff_hot, 59 deg.
     - moderate
     - The bench takes the timer's code; nulling resistor 4.5 to 10 kOhm.
     - shaper_loop bench, row shaper_stability
   * - C9
     - A filter bypass left nearly off by mismatch at ss_cold: vbl unsettled at the votes, two
       samples of 20 over 450 e-.
     - serious
     - VREF and VBL bypasses 1/0.15.
     - bypass bench, row filter_bypass; signoff/powerup/powerup.toml
