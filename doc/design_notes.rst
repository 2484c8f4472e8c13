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

Peaking at ss_cold over 400 ns
    In the pulse bench the first whole chain peaked at 353 ns at tt and 435 ns at ss_cold. R2 was 1.74 MOhm so
    that the decay at m, shortened by the poly's capacitance to the substrate, would be
    195 ns, and the csa and multiplier add some 70 ns of rise. Cf2 went from 130 to 157 fF
    with R2 at 1.44 MOhm, which also brought the gain from 11.6 to 10.6 uV/e-, and the
    shaper's four capacitors were scaled by 0.8. The pulse bench now gives 314, 387 and
    253 ns at tt, ss_cold and ff_hot.

Multiplier phase margin at ff_hot
    With the larger Cf2 the multiplier's feedback factor rose and its phase margin at ff_hot
    fell to 58 deg. Its Miller capacitor went from 57 to 80 fF; the multiplier_loop bench
    now gives 80 to 97 deg over the three corners.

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

Control-language traps
    In a .control block '>' redirects output to a file, so "let seen = peak > level" wrote a
    file and compared nothing; the benches use gt, lt and ne. vector(6) counts from 0 to 5
    rather than holding zeros. A vector made in one plot is gone after the next analysis,
    so loops across analyses keep their counts in variables.

Supply currents that alternate between samples
    The current into a bias output swung between 0.70 and 1.31 uA on alternate time
    points while every node voltage stayed still. Trapezoidal integration rings on the
    current of a capacitive node. The transient benches use Gear integration.
