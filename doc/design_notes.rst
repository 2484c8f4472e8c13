Design notes
============

Each note records a failure met while the channel was designed, with its cause and its fix.

Logic crossings
---------------

Clock edges counted twice
    The calibration sequence ran at twice the clock rate in d_cosim. The input bridge had
    a low and a high threshold, so every clock edge passed through an unknown state, and
    Icarus took both 0 to X and X to 1 as rising edges. The input bridge now has one
    threshold at half the supply.

A short cal_en pulse erased the trim
    A rising cal_en cleared the sign and magnitude and started the 32-clock wait, and the
    logic searched only if cal_en was still high at its end. A pulse of under 3.3 us
    therefore raised done again with trim at zero, 5.3 LSB off in the logic bench's case
    with an offset of 5.3 LSB. The code is now cleared when the search starts, so a pulse
    that has ended by then leaves the code found before it, and the logic bench has the case.

Bias
----

Operating point lost at the slow corner
    At ss the bias block had no operating point. The 1 nA branch used two nfet_01v8 of
    20 um length in series, and ngspice failed to converge on that bin. Three devices of
    10 um length in series carry the same current and converge at every corner.

Input current over 50 pA at ff_hot
    The current drawn from the csa input was 57 pA at ff_hot with seven series units,
    because the beta multiplier runs 30% above typical there. Nine series units give
    30 pA at tt, 20 pA at ss_cold and 45 pA at ff_hot.

bias_ok raised at a low supply
    On a 1 ms ramp at ss_cold bias_ok rose at 0.92 V, and on a fast ramp before the
    references had risen. Three causes: the start-up node sat low at power-up, so the
    current looked up before the multiplier ran; the supply comparator compared a divided
    supply with a vbl that was itself still rising; and nothing held the output low while
    the supply was below the transistors' thresholds. The current is now sensed by a
    mirror against a sink of long devices gated by the supply, the supply tap is the supply
    less a small diode's drop fed from the multiplier, and bias_ok follows a 2 us timer
    that restarts whenever either condition fails.

Bias mirrors still settling at the search
    The 2 nA pico mirror drove 29 gates of 0.42/4 units, about 0.2 pF, and its own diode
    charged them in some 25 us, so the SCFET gate was still falling when hold was released.
    The nano diode came down from the supply with 2 nA as well. A switch now holds nano low
    until the supply and the current are up (signal settle), so both diodes start from the
    side where they are overdriven and fast, and the pico units are 0.42/1, which cuts the
    gate area on pico to a fifth. A follower on pico, tried first, oscillated without a
    dominant pole at its drain, and with one it sat for 10 us at ff_hot after the kick,
    recharging that pole from 2 nA.

Input current that settled in 100 us
    The 30 pA input sink was nine 0.42/4 units in series. Its eight inner nodes charged from
    the start-up transient and settled over some 100 us at 30 pA, and node a followed them,
    which moved s by 0.3 to 0.7 mV after done. One 0.42/18 unit at the pico gate has no
    inner node. The pico diode and the vg mirror are fourteen 0.42/1 units each, a count
    that makes the sink match the replica's unit current at tt, so node a rests within
    about 11 mV of vtop at the three corners.

Follower of the SCFET gate too wide
    The replica loop's time constant is the capacitance at vg over the replica's 55 nS. The
    40 um follower put most of that capacitance on vg; at 10 um the gate settles within
    about 10 us of power-up at tt. hold is now released 48 clocks after reset, not 8, so node a
    is preset while the gate is at rest.

Power-up search on a settling front end
    With 50 pA of leakage, the search at power-up voted while s was still moving, so its
    code depended on where s lay at each vote. The startup benches now take the mean of s
    against its rest over the votes of each decision (row search_settling_50pa). At ss_cold
    before the change it was 259 e- on the nominal sample and -458 to +279 e- on the first
    four mismatch samples, whose threshold errors lay from -33 to +71 e- (``signoff sim
    signoff/channel.toml startup_50pa --corner ss_cold --samples 20`` on the circuit of commit
    df78d13 with these benches, stopped after five runs; search_settling_e by the post script
    of commit f28ab29 on those run folders). Runs of the chain with its controls
    from sources at ss_cold showed two causes. The SCFET gate, lifted by the supply ramp,
    came down during the hold at the pace of the 2 nA replica sink, undershot to 0.11 V
    against a rest of 0.21 V and came back over some 4 us, and the replica current it drew
    from vtop moved the 2 uA string, vtop, vbl and vref, by several mV. And with the VBL
    filter bypassed while cal is high, the discriminator's 88/2.8 input pair kicked vbl as s
    moved, while the multiplier returns its reference to m eight times over, so s rang about
    vbl near 0.8 MHz for some 5 us after hold. Taking the discriminator off vbl in that run
    stopped the ringing. The string now runs 20 uA, the discriminator reads vbl through
    200 kOhm onto 2 pF, and a 4 nA sink on vg during the hold keeps the gate under rest, so it
    rises to rest, the replica loop's fast direction, after release. On the nominal samples
    search_settling_50pa is 4, 25 and 4 e- at tt, ss_cold and ff_hot (``signoff sim
    signoff/channel.toml startup_50pa --corner tt,ss_cold,ff_hot`` on commit 0bc20b9's
    circuit, post script of f28ab29), and in the runs from sources the gate lay within 12 mV
    of rest at the sign vote at the three corners. Over mismatch at tt and 50 pA (``make
    powerup POWERUP_LEAKAGE=startup_50pa`` on commit f28ab29, stopped once tt had run; the
    nominal sample and 19 of the 20 mismatch samples, read from its run folders) the
    threshold error lay within -93 to +56 e- and search_settling_50pa within 15 e-.

Recalibration by cal_en worse at ss_cold
    With the discriminator reading vbl through 200 kOhm, the calibration bench's search,
    started by cal_en at 58 us with vth some 45 mV under vbl, left up to 127 e- at ss_cold
    over 20 samples, against 87 e- before (``.ci/run`` of commit 53577d9, and of commit
    c4f486f before). In the worst sample, 6, the search ended at code 0 with -103 e- at the
    baseline. A rerun of that sample with the inner nodes saved showed the cause. When cal
    rose, the threshold node took its charge from the 2 pF, which fell by 4 mV and drew about
    9 fC from vbl through the 200 kOhm. vbl was held to the string only by the filter's
    bypass, a 0.42/0.15 nfet at about 0.7 V, which measured 118 kOhm at ss_cold against 7.5
    kOhm at tt (DC runs of the one device, nominal), so vbl fell by 1 mV and took some 1.5 us
    to come back. The multiplier lags its reference, so s moved by about 2.2 times what vbl
    had left, and at the sign vote, 3.8 us after cal rose, s lay 0.2 to 0.3 mV from its rest.
    The bypass is now 1/0.15, 17 kOhm at ss_cold; sample 6 then ends at code -1 and 28.7 e-,
    and the worst of the 20 samples is 80.4 e- (``signoff sim signoff/channel.toml calibration
    --corner ss_cold --samples 20`` on commit 9b2e938). A low-vt bypass of 0.42 um held vbl as
    well, but the lvt model draws other mismatch parameters, which redraws every sample; on
    that draw the untrimmed sigma at ss_cold was 539 e-, over the 480 e- of the row trim_range
    (the same command on that circuit, which was not kept). With vbl on the string while the
    supply rises, the supply detector compares against the real vbl, and on the bias_start
    bench's 1 us ramp bias_ok came 3.26, 5.22 and 1.91 us after the start at tt, ss_cold and
    ff_hot (``signoff run signoff/channel.toml`` of 2026-12-21 on commit 9b2e938), against
    2.40, 4.66 and 1.91 us (``signoff sim signoff/channel.toml bias_start`` on commit
    3f0c033); on the startup benches' 5 us ramp done came up to 0.8 us later, 17.65 us after
    the supply reached 90% at ss_cold (the same sign-off, against the ``.ci/run`` of commit
    c942405).

Flip point lower 0.5 ms after done in one sample
    Over the mismatch samples with 50 pA, sample 12 left its flip point 46, 51 and 38 e- lower
    0.5 ms after done than right after it at tt, ss_cold and ff_hot, against the drift row's
    30 e-; no other sample passed 30 e- (``make powerup`` on commits 9b2e938 and 44be74c,
    recorded in doc/runs/powerup.txt). Reruns of that sample and of the nominal sample at tt
    with the front end's nodes saved, on commit 9b2e938, showed the cause. hold presets node a
    to vtop, but at 50 pA the SCFET carries its current only with a some 40 mV above vtop on
    the nominal sample and 57 mV in sample 12. After the release the leakage charges Cf at 0.4
    to 0.6 mV/us, so at the votes a lay 41 to 72 mV under its rest in the two runs, and it was
    still rising when the test charges came, which only brought it to rest sooner. The copies
    pass a's ramp to x as the current that the SCFET carries at rest, so s stays put while a
    ramps: s - vbl held within 0.03 mV from 4 us after done to the first charge at 40 us in
    both runs. Once a is at rest, the copies' SCFETs carry that current instead, and their
    mismatch against the input's left s 0.45 mV lower in sample 12 and 0.03 mV lower on the
    nominal sample. The search thus trims s as it stands while a ramps, and the flip point
    moves when a arrives, by the copies' mismatch times a's distance from rest. No change was
    made: a faster approach needs more current in the SCFET at rest or another preset of a,
    and either moves the front end's noise and pole-zero. The drift rows are judged on the
    nominal sample.

Power-up search with vbl still on its filter
    Over the 20 mismatch samples at ss_cold, with the VBL filter's bypass at 0.42/0.15 as it was
    before commit 9b2e938, the search at power-up ended far off in samples 7 and 17: trim codes 0
    and +4 at 50 pA, where they need about -4 and -1, with threshold errors of -371 and -502 e-
    right after done and -469 and -658 e- settled, and codes +2 and +8 with no leakage, with -467
    and -860 e- right after done and -559 and -1,016 e- settled (``make powerup
    POWERUP_FAULT=tests/faults/vbl_bypass_narrow.patch POWERUP_CORNERS=ss_cold`` on commit dfa9ac1,
    recorded in doc/runs/powerup.txt). The startup rows judge the nominal sample, and the
    calibration bench starts its search by cal_en 58 us after power-up, so neither saw it. At the
    votes vbl lay 18.5 to 27.5 mV under the string's vbl_raw in the two samples, and s, which
    follows vbl through the multiplier's reference, lay 6 to 7 mV from its rest after done. The
    bypass sits near 0.71 V with its gate at the supply, so at ss, 1.62 V and 0 C it is barely on,
    and mismatch leaves some draws nearly off; vbl then follows the string through the filter's 2
    MOhm alone. The bypass bench measured the 0.42 um switch at 149 to 167 kOhm median and up to
    8.7 MOhm over its 1,000 draws at ss_cold (``signoff sim signoff/channel.toml bypass --corner
    ss_cold --samples 2`` on that copy). The VBL bypass has been 1/0.15 since commit 9b2e938
    (Recalibration by cal_en worse at ss_cold), and the VREF bypass, the same device in the same
    position at 0.62 V, reached 1,411 kOhm at ss_cold on commit 745132f; it is now 1/0.15 as well,
    and the two measure at most 60.9 and 14.9 kOhm there (``signoff run signoff/channel.toml`` of
    2026-12-22 on commit dfa9ac1). Row filter_bypass holds each at 100 kOhm, 0.5 us with the 5 pF
    on vbl, and the rows of signoff/powerup/powerup.toml judge the search over the mismatch samples
    of each corner, including vbl and vref within 0.1 mV of the string at the votes. In ``make
    powerup`` on commit dfa9ac1 every one of those rows was met at the three corners: vbl lay
    within 0.017 mV and vref within 0.002 mV of the string at the votes, and the threshold error
    within -99.0 to +59.1 e- (doc/runs/powerup.txt). The wider VREF bypass puts a little more
    charge on vref when cal falls: on the nominal samples the flip point right after done moved by
    -1.8 to -3.3 e-, and s against its rest at the votes rose from 2.5 to 10.7 e- to 12.8 to 16.1
    e-, with the settled flip point unchanged within 0.1 e- (the same sign-off against that of
    commit 4f68881).

Shaper loop judged at a code the channel does not take
    The shaper_loop bench tied peaking0 high and peaking1 low, so it measured code 1 at every
    corner, while the replica timer sets code 2 at ss_cold and code 0 at ff_hot. Code 0
    switches all four network capacitors in, and with it the loop had 59.2 deg at 7.85 MHz at
    ff_hot, against 62.7 deg with code 1 (``signoff sim signoff/channel.toml shaper_loop`` on
    commit 0a812ed). The bench now runs the pulse deck's start-up first and holds the code
    that the timer set. The nulling resistor in series with the 400 fF Miller capacitor went
    from 4.5 to 10 kOhm, which adds phase at the crossover without moving it: 68.3, 72.7 and
    63.0 deg at tt (code 1), ss_cold (code 2) and ff_hot (code 0) on commit 4f68881. In runs
    of the loop deck alone at ff_hot with code 0, a 460 fF Miller capacitor gave 63.5 deg as
    well, but lowered the crossover to 7.0 MHz.

Search against a moving vbl
    When a search started, cal switched the discriminator's threshold node from vth to the
    filtered vbl, and the charge on that node moved vbl by up to 1 mV, which the 2 MOhm and
    3 pF filter took some 6 us to restore; the votes then saw the offset up to 0.7 LSB low.
    Comparing with the unfiltered string node instead left the search at power-up 1 mV off,
    because the filtered vbl still lagged the string. The filters are now bypassed while cal
    is high, so during a search vbl is the string node itself.

References pulled under ground at power-up
    In the whole-channel benches the references started near -0.6 V. The threshold
    generator of the fixture kept vth 30 mV or more under vbl while the supply was zero,
    and the discriminator's threshold switches leaked from vbl to vth, so vbl followed vth
    down until the junctions clamped it. The generator is now limited to its own supply.

vbls too soft for the gain network
    With a 2 uA first stage and a 4 uA output stage, a 1.5 uA step into vbls moved it by
    26 mV. The follower now runs 4 and 8 uA with a 0.3 pF Miller capacitor; a 1.5 uA
    current pulse shaped like the shaper's output moves vbls by 1.0 mV.

vbls offset
    In the first 20 mismatch samples at tt the untrimmed threshold had a sigma near 9 mV at
    s, and several samples needed trim codes of 13 to 15. The vbls follower contributed
    about 4 mV of it, because its offset reaches s multiplied by K - 1. Its lvt pair grew
    from 8/1 to 48/2 and its mirror from 2/2 to 4/8; the offset of vbls against vbl fell to
    a sigma of 1.6 mV over 20 samples (tt_mm, op).

Signal chain
------------

Untrimmed offset against the trim range
    The trim range covered 3.3 sigma of the untrimmed offset at tt over 10 samples, with the
    calibration bench's parts by block: multiplier 429 e-, shaper 436 e-, vbls follower
    216 e- and discriminator 154 e- of sigma. The follower's pair went from 48/2 to 96/2.
    A trim unit of 62.5 nA in place of 50 nA widened the range to 2,323 e- at ss_cold but
    made half an LSB 75 e- there, over the 71 e- that the 150 e- limit leaves, so the unit
    is 56 nA (18 reference units). In the `.ci/run` of 2026-12-20 on commit f31f381 the
    range still covered only 2.7 to 3.5 sigma, and the multiplier gave 404 to 573 e- of it.

    The kit's mismatch coefficient of pfet_01v8_lvt is 10.9 mV um, against 5.9 for
    pfet_01v8 and 3.4 for nfet_01v8, and every input pair on the path is lvt for headroom:
    the multiplier's input sits at 0.70 V, where a pfet_01v8 needs about 1.05 V between gate
    and source and an nfet_01v8 leaves its source at 0.1 to 0.18 V, with no room for a tail.
    So each pair kept its device and grew, and the devices that reach the input through a
    gm larger than the pair's were made longer or degenerated:

    - multiplier: pair 32/1.5 to 192/1.5, top mirror 1/2 to 1.5/6. Over 200 mismatch
      samples of its operating point alone the input offset fell from 2.49 to 1.10 mV.
    - shaper: pair 80/2 to 240/2, mirror 8/4 to 20/8, tail 12 to 16 uA.
    - discriminator: pair 60/2 to 88/2.8 at the same W/L, so the trim LSB stays; the lvt
      diode loads and their copies, whose gm/Id was above the pair's, are w=10 l=2 units
      each over 38 kOhm (about 60 mV).

    The untrimmed sigma is now 376, 439 and 326 e- at tt, ss_cold and ff_hot against mean
    ranges of 1,881, 2,048 and 1,842 e-, 4.7 to 5.7 sigma (`.ci/run` of 2026-12-20 on commit
    6109ced, 20 samples at each corner). The calibration bench splits the sigma at ss_cold
    into multiplier 314 e-, shaper 203 e-, vbls follower 180 e- and discriminator 118 e-.
    The larger multiplier pair adds some 390 fF at x, and ENC rose from 125 to 146 e- to 147
    to 168 e- over the corners.

Multiplier loop after the larger pair
    With the 192/1.5 pair the drawn multiplier's phase margin fell to 58 deg at tt and
    49 deg at ff_hot. The m track ran beside pbias along the whole channel and coupled
    18 fF into it once the zero resistor grew; m is now the top track. The zero resistor is
    230 kOhm and the Miller capacitor 82 fF, which gives 66 to 82 deg over the three corners.
    The larger pair had also slowed the multiplier enough to take the peaking at ss_cold to
    396 ns, and the smaller Miller capacitor brought it back to 388 ns. Longer top mirrors
    cut their share of the offset further but raised ENC at tt and 70 C from 149.5 e-
    (l = 2) to 159.9 e- (l = 8), so the mirror stops at l = 6.

Shaper pair and peaking
    At 240/2 the shaper's pair has about 1.1 pF of gate capacitance, which takes part of
    the feedback that XCF gives. The loop's unity-gain frequency fell from 10 to 4.8 MHz and
    the peaking at ss_cold rose to 407 ns. A 16 uA tail brings the loop back to 6.1 MHz and
    the peaking to 397 ns with the capacitors of code 1. The shaper's phase margin is now
    63 to 64 deg against 72 to 75 deg before.

Slower flip of the degenerated discriminator
    The degeneration raises the time constant of the load nodes by 1 + gmR. With w=20 l=4
    load units and a 2.8/11.2 second-stage mirror, coming back from an overdrive of eight
    trim units to 0.5 mV the other way took 705 ns, against 416 ns before. On the ramps with
    s held 0.3 V low the flip lay 28 to 51 e- under the flip at the baseline (means over 20
    samples; 13 e- before), and at the crossing of ss devices with low R and C at 0 C the
    startup bench missed its 4,500 e- charge (`make crossed`, 2026-12-20). There the test
    capacitor is at its low corner and the code-0 gain is 9.8 uV/e-, so the pulse rose only
    about 5 mV past the 31.5 mV threshold, for some 120 ns. The load units and copies are now
    w=10 l=2, a quarter of the gate area at the same W/L and degeneration, and the mirror is
    2/8 again; the old mirror alone, or no degeneration, also let that charge hit (startup
    deck at that crossing by hand). At ss_cold the untrimmed sigma is 439 e- and the worst
    threshold error 87 e- over 20 samples (`signoff sim signoff/channel.toml calibration
    --corner ss_cold --samples 20`, 2026-12-20).

Linearity at ff_hot
    The nonlinearity at ff_hot rose from 0.069% to 0.25% of full scale with the larger
    shaper pair and tail (limit 1%, `.ci/run` of 2026-12-20 on commit 6109ced). In a run of
    the same shaper at ff_hot, 36,000 e- gave 1.6% less than eight times the amplitude of
    4,500 e-, with s 0.39 V under its baseline, and the peaking grew by 3 ns over the range.
    Its cause was not traced further.

Peaking at ss_cold over 400 ns
    In the pulse bench the first whole chain peaked at 353 ns at tt and 435 ns at ss_cold. R2 was 1.74 MOhm so
    that the decay at m, shortened by the poly's capacitance to the substrate, would be
    195 ns, and the csa and multiplier add some 70 ns of rise. Cf2 went from 130 to 157 fF
    with R2 at 1.44 MOhm, which also brought the gain from 11.6 to 10.6 uV/e-, and the
    shaper's four capacitors were scaled by 0.8. The pulse bench then gave 314, 387 and
    253 ns at tt, ss_cold and ff_hot.

Peaking at the crossed corners
    The crossings of process, supply, temperature and the passives took the peaking to
    431.2 ns for ff devices with high R and C and to 229.5 ns for ss devices with low R and
    C. The RC products set most of that spread, and part of it is the multiplier's r2 and
    cf2, which no shaper trim reaches. The shaper's four network capacitors are now half
    fixed, with a half and a quarter switched out by a 2-bit code, so codes 0 to 3 give 1.25,
    1, 0.75 and 0.5 of the old network, and code 1 is the old one. At start-up the logic
    counts clocks while a replica (1 MOhm of res_high_po charging 2 pF) rises to 3/4 of the
    supply, set by a divider of the same resistor, and sets the code from the count against
    28, 33 and 44. The count was 31 at tt, 34 at ss_cold and 25 at ff_hot. The peaking is
    321, 345 and 288 ns at tt, ss_cold and ff_hot (`.ci/run` of 2026-12-20 on commit
    6109ced), and 258.7 to 379.5 ns at the six crossings (`make crossed`, same day), where
    the counts were 23 to 40.

A capacitor switched in upset the baseline
    A piece that is switched in starts with nothing across it and draws C times 0.7 V from
    its node. The first trim switched pieces in at some corners, and s fell by up to 400 mV
    and took about 1.5 us to return (ss_hot). A piece that is out is now shorted across by
    a minimum nfet, so its free plate follows the node, and a piece is in while its bit is
    low. The logic starts from code 0, which is also what its outputs read before reset, so
    every code that the replica picks only switches pieces out and keeps the network's
    charge.

Shorts that moved the typical pulse
    Shorts of 0.42/1 put 3.7 fF of channel capacitance on each network node while their
    piece was out, and code 1 gave 320.7 ns and 170.3 mV against 318.6 ns and 173.0 mV for
    the fixed capacitors. Minimum 0.42/0.15 shorts give 319.3 ns and 171.9 mV.

Reference noise
    The 500 kOhm resistors of the VREF and VBL filters left about 15 nV/rtHz at 1 MHz by the
    RC formula, where the plan had allowed 3, and gave 15.2% of the output noise power at tt
    (noise_breakdown bench, 2026-12-20). With 2 MOhm and 3 pF each, the share falls under 3%
    at every corner. The output noise power at s by block, from the noise_breakdown bench
    (.noise with 150 fF and 50 pA, 10 Hz to 1 GHz, on the drawn front end, with the shaper's
    code 1 held; `signoff sim signoff/channel.toml noise_breakdown --corner
    tt,ss_cold,ff_hot`, 2026-12-20, on the circuit of commit 6109ced):

    .. list-table::
       :header-rows: 1

       * - block
         - tt
         - ss_cold
         - ff_hot
       * - multiplier
         - 36.7%
         - 36.9%
         - 36.0%
       * - shaper
         - 28.6%
         - 28.0%
         - 28.8%
       * - csa
         - 26.6%
         - 26.8%
         - 27.2%
       * - bias, less the filters
         - 5.2%
         - 5.0%
         - 5.6%
       * - VREF filter
         - 1.69%
         - 1.89%
         - 1.43%
       * - VBL filter
         - 0.32%
         - 0.36%
         - 0.26%
       * - scfet_array
         - 0.49%
         - 0.55%
         - 0.40%
       * - detector shot noise
         - 0.35%
         - 0.45%
         - 0.23%
       * - discriminator, trim DAC and replica timer
         - 0.04%
         - 0.05%
         - 0.04%

    Before the larger input pairs of the multiplier and the shaper (Untrimmed offset against
    the trim range) the shares at tt were csa 34.3%, multiplier 31.3%, shaper 25.0% and the
    two filters 2.6%.

Multiplier phase margin on the drawn cell
    The drawn multiplier gave 55.9 deg at ff_hot in the multiplier_loop bench, against
    76 deg for its schematic, because the wiring adds 14 to 24 fF on the fold, mirror and
    stage nodes. The Miller capacitor went from 80 to 110 fF, which gave 73.8 to 87.3 deg
    over the three corners on the extracted front end (`signoff run signoff/front_end.toml`,
    2026-12-20), until the larger input pair (Multiplier loop after the larger pair).

R2 in the model that the layout extracts
    Magic extracts a 0.35 um high-poly bar as sky130_fd_pr__res_high_po_0p35, whose
    resistance is 14% above the generic model's at w = 0.35 for the same length. The
    multiplier's schematic now names that model, with 210 um pieces for R2 (1.41 MOhm), so the
    schematic and the extracted cell agree; the zero resistor uses it too.

Multiplier phase margin at ff_hot
    With the larger Cf2 the multiplier's feedback factor rose and its phase margin at ff_hot
    fell to 58 deg. Its Miller capacitor went from 57 to 80 fF, and the multiplier_loop bench
    then gave 80 to 97 deg over the three corners on the schematic.

Multiplier vss rail after the longer zero resistor
    The first LVS after the multiplier's zero resistor grew to 200 um found four bias
    transistors joined to vss only through the substrate, because the nmos row now ran past
    the end of the vss rail over r2. The rail now runs to the last guard ring.

Benches
-------

Icarus serves one analysis in each process
    The calibration deck first ran .noise and then the transient. The second analysis found
    the co-simulation already finished ("This VVP simulation has already run") and ran with
    the logic's outputs undriven. The calibration bench is therefore a command that runs the
    noise deck and the whole-channel transient in two ngspice processes.

A stopped clock still slowed the waits
    The clock of the calibration bench was gated off by a behavioural source, but its pulse
    source still set breakpoints at every edge, so the 0.5 ms wait took a point every 3.6 ns.
    Each clock is now a pulse source with a count of pulses.

Slow ramp at ff_hot outran the run limit
    On the 1.6 mV/us ramp to 1.98 V the clock must run for about 510 us, through the ramp
    and the search after it. The first `make slow-ramp` stopped the ff_hot run at signoff's
    default limit of 30 minutes, with ss_cold and tt done and seven other runs sharing the
    machine. The slow_ramp bench now allows 90 minutes a run; the second `make slow-ramp`
    took 20 minutes for its three corners side by side.

Logic timing tolerance
    ngspice lowers trtol to 1 when XSPICE devices are present, which doubles the CPU of a
    clocked run. Raising it back with xtrtol = 7 halved the time but made the co-simulation
    report time reversals in the Icarus shim during the search, so the default stays.

Flip points by DC sweep
    A DC sweep of the threshold through the discriminator's flip needed gmin stepping at
    most points and took over 10 minutes for four sweeps, longer than the transient ramps.
    The untrimmed flip is taken from ramps up and down after power-up, with cal_en low.

Whole-channel runs on the drawn front end
    With the extracted csa, scfet_array and multiplier the first 25 us of the channel deck
    at tt took 143 s of CPU, against 60 s with the three as schematics (2026-12-20), over the
    plan's budget of 60 s. The extracted coupling capacitances make the matrix denser. CI
    stays within its own budgets (17.2 minutes and 124.8 CPU-minutes on 8 cores), and this
    budget is left missed.

Logic left unknown in the pulse bench
    The pulse bench first held the logic's reset low from time zero and released it before
    any clock edge, so Icarus never saw a reset edge, the state stayed unknown and every
    output read low. The bench now gives one clock edge before it releases the reset; in
    the channel the clock already runs while the bias starts.

The replica timer and the CPU of the benches
    With d_cosim in the deck ngspice forces trtol to 1, so the 3 to 4 us of replica timing
    before the test charge took the pulse bench from about 15 s to 61 s of CPU a corner.
    The calibration bench took 20% more CPU with the timer in its fixture, so it leaves the
    timer out and holds elapsed low: its logic falls back to code 1 at the end of the hold,
    which sets capacitors only and not the baseline that bench measures. The channel
    benches run the real timer.

Control-language traps
    In a .control block '>' redirects output to a file, so "let seen = peak > level" wrote a
    file and compared nothing; the benches use gt, lt and ne. vector(6) counts from 0 to 5
    rather than holding zeros. A vector made in one plot is gone after the next analysis,
    so loops across analyses keep their counts in variables.

Supply currents that alternate between samples
    The current into a bias output swung between 0.70 and 1.31 uA on alternate time
    points while every node voltage stayed still. Trapezoidal integration rings on the
    current of a capacitive node. The transient benches use Gear integration.

Logic bench and reset test
--------------------------

A missing reset that kept the outputs known
    Verilog's if takes an unknown condition as false. With the reset of measured removed
    from a copy of the RTL, the run from unknown registers kept every output known, because
    the replica timing simply never started, and the first reset test passed it. The reset
    test now also compares the three runs sample by sample, and an output bit that differs
    between them counts as unknown. The same copy then failed.

Start level never applied
    The reset test first chose its start level with a case statement on a string. Icarus 13
    compiled it, and then stopped each comparison at run time with a VVP ERROR but exited
    with status 0, so all three runs started from unknown. The level is now chosen with if,
    and the bench script fails any run whose output reports an error.

Replica model that remembered the start level
    In the run from ones, timing was high before the reset, and the model's elapsed, a
    delayed assignment scheduled from that edge, still rose during the real count and set
    another shaper code. elapsed is now timing through an inertial delay, which drops the
    pending rise when timing falls, as the replica's capacitor discharges.

Logic flow
----------

A failed report step taken as done
    The hook that writes each corner's slack stopped with an error in the flow's finish
    step, and a second ``make finish`` in the same folder returned success, because the log
    of the failed step was still there. flow/run.tcl removes the flow's logs, objects,
    reports and results before every run.

Corners are scenes in this OpenSTA
    ``sta::scenes`` returns the corners' names, which are no commands, and
    ``report_worst_slack`` takes no corner. flow/corners.tcl asks
    ``sta::worst_slack_scene`` for each name.

One worst slack in the finish report
    The finish report gives the worst setup slack over both corners and no hold slack. The
    corner report comes from the same session, and the bench holds its worst values to the
    flow's metrics within 1 ps.

Flow output read as figures
    The flow prints lines such as "Total wire length = 3122 um", which a command bench takes
    as figures. The bench writes the flow's output to flow.log in its run folder.

An empty report from the router
    With no violation left the detailed router writes an empty 5_route_drc.rpt, which reads
    the same as a report cut off. The bench counts the markers in it and fails unless the
    count equals the router's own metric.

Real-number model runs
----------------------

Threshold error with the search noise
    The calibration bench's transistors are silent in a transient, so its threshold error is
    the trim residual alone. With the noise of s added at the discriminator during the
    search, the model's error after calibration was 90.1, 92.0 and 94.8 e- rms at tt,
    ss_cold and ff_hot over 1,000 samples a corner, the worst sample -304, +407 and -296 e-,
    and 10.5, 9.9 and 11.8% of the samples were over the 150 e- limit (``make
    model-threshold`` of 2026-12-21 on commit 83abeff). With both noise sources at zero the
    same 1,000 offsets at tt stayed within half an LSB, 63.3 e- at worst and 36.8 e- rms
    (the same bench run by hand, 2026-12-21). Each vote sees the whole noise at s,
    153 e- rms at tt, and three votes 300 ns apart bring it down only to about 74 e- rms
    (the calibration bench's search spread). The search decides each bit once, so a
    wrong vote on the sign or a high bit leaves an error that no later bit can take back,
    and the worst samples lay 2.4 to 3.0 LSB from the baseline. No change has been made
    yet. The row threshold_error is judged on the noiseless calibration bench, which meets
    it.

Search noise from a low-pass alone
    White noise entering at x, through the models of the multiplier and the shaper, had a
    correlation of +0.33 at 300 ns at tt, where the .noise of the chain gives -0.22. The
    noise at s peaks near 1 MHz, as series noise at the csa does, since it reaches x through
    Cf as a derivative. The search noise is now two white sources at x, one differentiated
    and one flat, through the multiplier's and the shaper's models, and their mix is set
    from noise-only runs to the rms and the 300 ns correlation of the noise bench at each
    corner. The differentiated source then carries 75 to 81% of the power, and the
    correlation at 600 ns lay within 0.012 of the .noise figure at every corner (``make
    model-threshold`` of 2026-12-21 on commit 83abeff).

Random draws in Icarus
    $dist_normal is a system function call in Icarus and costs about 3 us of CPU, and each
    statement of real arithmetic 0.2 to 0.5 us, so a 4 ms noise-only run at 1 ns steps took
    87 s. The model runs of the threshold error take 5 ns steps, where the 18,000 e- peak at
    tt comes 0.26% under the 0.5 ns steps of the model bench, and a corner's 1,000 samples
    take 70 to 100 s. The noise model now draws from Park and Miller's generator, written out
    in place: two gaussian samples a step took about 4 us against 8 us from $dist_normal,
    and the whole noise model 10 to 13 us a step against 15 us (400,000 steps of each alone,
    timed by hand on 2026-12-21). The multiplier, the shaper and the noise-only bench's own
    sums now cost more than the draws.

One noise model for the threshold and the train
    The threshold runs and the photon train each had their own noise at s. The train's was
    one white source through a high-pass at the multiplier's decay and a copy of the shaper,
    scaled to the rms alone, and its correlation at 300 ns came out -0.38, -0.31 and -0.32
    at tt, ss_cold and ff_hot where .noise gives -0.22, -0.13 and -0.20 (``make model-train``
    of 2026-12-21 on commit a4bdfe8). The two records therefore rested on different noise
    for the same chain. Both now use ``noise_model``, the two sources at x of the threshold
    runs drawn by the train's fast generator, and one fit in Tcl, each at its own step and
    over its own length with its own seed. The threshold error moved from 87.1, 87.9 and
    93.9 to 90.1, 92.0 and 94.8 e- rms, where only the random numbers of the noise changed
    and the standard error of an rms over 1,000 samples is about 2 e-. In the train the
    correlation at 300 ns now lies within 0.003 of .noise, the pile-up loss stayed within
    0.3 points (46.0, 52.7 and 38.5%), and the broadening went from 36.4, 33.1 and 16.4% to
    4.4, 3.7 and 22.8%, within 1.4 times the combined spread of the two runs over resamples
    (13 to 20 points each). The line's width without pile-up fell from 373 and 416 e- to 311
    and 363 e- at tt and ff_hot and went from 345 to 348 e- at ss_cold (``make model-train``
    of 2026-12-21 on commit 2b83edd).

Noise model too smooth at 100 ns
    Fitted at 300 ns, the noise model has a correlation at 100 ns of 0.63, 0.74 and 0.49 at
    tt, ss_cold and ff_hot, where .noise gives 0.44, 0.56 and 0.27 (``make model-train`` of
    2026-12-21 on commit 2b83edd). The .noise of s keeps 11.0, 9.3 and 13.5% of its power
    above 5 MHz (integrated from noise.raw of the same runs), the top of the band in which the
    shaper's model is fitted, and both sources reach s through that model, which passes
    almost nothing there, so the model lacks the part of the noise that changes within
    100 ns. No change has been made yet.

Model photon train
------------------

Train that never ended
    The loop that injects each photon's charge walked the arrival list while the arrival
    was before the end of the step. Past the last photon Icarus read the missing entries as
    zero, so the loop never stopped and the run hung near its end. The loop now also stops
    at the photon count.

Random numbers slower than the model
    In Icarus one ``$random`` call took about 4 us, and a 64-bit xorshift about 10 us, against
    about 20 us for a whole step of the channel model. The noise and the photons now come from
    Park and Miller's minimal standard generator in real arithmetic, the noise model draws one
    gaussian pair every 4 ns, and its multiplier and shaper step at 4 ns beside the
    channel's 2 ns.

Charge of a 5 ns pulse at a 2 ns step
    The 18,000 e- bench (``model/pulse_tb.sv``) switches its current for 5 ns by a delay, and
    at a 2 ns step the csa samples it three times, which gives 20% more charge. The train
    gives each step the charge of the part of the pulse that falls in it, so the charge is
    the same at any step. Its peaks move by 0.06% from a 1 ns to a 2 ns step at tt.

Noise scaled on a shorter record
    Scaled on 1 ms of the noise model alone, the noise in a 5 ms train came out 1.2% over
    the noise of .noise. The noise-only runs of the fit now cover the train's length with
    the train's seed.

Line width that followed the bin
    The FWHM of a plain histogram of the 675 line photons counted in the train at tt went
    from 437 to 533 e- over bins of 20 to 80 e-, and over resamples of the photons it
    deviated by 74 e- at 40 e- bins, because the fullest bin sets the half level. The width
    now comes from eight histograms of 60 e- shifted by an eighth of a bin and averaged,
    which deviated by 36 e- over the same resamples, and that deviation is recorded beside
    each width.
