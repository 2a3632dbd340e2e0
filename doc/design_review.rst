Design review
=============

The plan of the channel was reviewed before design by reading the specification and the plan
alone and working each case by hand or with small stand-in simulations. Every finding below is kept
with the test or run that covers it. A finding whose part is not built yet names that part, and the
part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - From a 0 V supply, OUT can settle only through M_f (hundreds of microseconds), so a
       calibration that starts at once sees a railed OUT and ends at code 0.
     - breaks start-up and calibration
     - RST ties OUT to G and precharges SENSE for 2048 cycles, then 1024 cycles pass before the
       first injection. The replica copy of M_f runs at m times I_sat.
     - ``startup`` at every corner (runs 300 us, settle judged against G and the operating point).
       ``hits_cal`` runs from a 0 V supply ramp.
   * - R2
     - Weak-inversion pseudo-resistors slew at 1620 e, so the peak moves late and the gain
       compresses.
     - breaks tpeak
     - Pseudo-resistors are strings with replica gates, each device under about U_T at 1620 e.
       M_f's saturated decay moved the peak by a further 19 to 24%, so the shaper cancels the
       amplifier's pole with M_pz, a scaled copy of M_f across C_d.
     - ``pulse`` prints peak and peak time at 100, 400, 830, 1200 and 1620 e. Row
       ``tpeak_linear`` (at most 10%) reads 2.9 to 5.5% at the three corners.
   * - R3
     - Time constants follow R_poly times C_MIM, so a 1.0 us peak at typical falls under 0.8 us at
       the fast corner.
     - breaks tpeak at ff
     - Peaking time centred at 1.3 us at typical, large shaper capacitors.
     - ``pulse`` at ff_070C_1v98 and ss_000C_1v62. The crossing with passives opposite to the
       transistors is still to be run.
   * - R4
     - The SH peak is not linear in charge, so a model with one gain misses the transistor
       threshold by 66 to 110 e.
     - breaks agree
     - The model's SH peak is a table against charge.
     - Not built yet: the model and ``agree``.
   * - R5
     - Above about 65 C the deep n-well diode leaks more than I_sat, so a DC-coupled sensor leaves
       no operating point.
     - breaks function at 70 C
     - The sensor is AC-coupled through C_c, and a diode-connected PMOS carries its leakage.
     - ``hits_cal`` at ff_070C_1v98 with 50 pA of leakage.
   * - R6
     - An injection that returns at 4 us leaves a residual of 26 to 96 e under the next one.
     - degrades margin
     - Slow current-limited return edge and a 1200-cycle wait after it.
     - Row ``train``: the SH peaks of four injections in the controller's pattern agree within
       0.1 mV.
   * - R7
     - ``hits_cal`` passes for any code from 0 to 14, and ``hits >= 2^reps >> 1`` keeps every bit
       at reps 0.
     - a failure goes unseen
     - The decision is ``2 x hits >= 2^reps``. ``hits_cal`` brackets the code.
     - Rows ``hits_cal_above`` and ``hits_cal_below``. The planted rounding slip and ``ctrl_tb``
       are not built yet.
   * - R8
     - A start-up measure against the last sample reports a false settle, a pulse window that
       ends early reports a false peak, and a failed measure prints a stale value.
     - a binding row passes falsely
     - Settling judged against the tracked node and the operating point, runs at least three
       times the limit, a peak at its window's edge fails.
     - Two cases in ``tests/cases`` planted as faults: RST never released, and a short pulse
       window. Both must fail their rows.
   * - R9
     - A nominal C_inj gives 630 to 1075 real electrons at the MIM corners.
     - can pass a failing ENC
     - Charge is counted in real electrons from the corner's own C_inj, and the noise gain comes
       from the sensor current pulse.
     - ``pulse``, ``hits_tt`` and ``hits_cal`` measure C_inj in the deck. ``noise`` prints both
       gains.
   * - R10
     - A small C_i makes kT/C at SH about 40 e alone.
     - degrades margin
     - C_i at least 100 fF.
     - ``noise`` prints each device's share.
   * - R11
     - ``disp`` as separate block runs costs about 360 ngspice runs.
     - degrades CI time
     - One deck a sample running ``params``.
     - Not built yet: ``disp`` and ``params``.
   * - R12
     - One wide replica of a narrow M_f and an uncascoded input replica move I_sat by 32 to 63%.
     - degrades margin
     - The replica of M_f is m separate unit copies, and the input replica's drain is cascoded to
       the fold node's level.
     - ``replica`` prints I_sat at 1.62 and 1.98 V at every corner, and the resistance ratio
       with a fixed gate beside it. Row ``replica_rf``.
   * - R13
     - A 3 fF MIM is below the Magic generator's minimum, which clamps it silently to 9.2 fF.
     - breaks the gain budget
     - C_f and C_inj drawn by hand, LVS compares their size.
     - Not built yet: the drawn core.
   * - R14
     - A common-source second stage behind diode loads compares against an absolute V_GS.
     - breaks dispersion
     - Current-mirror first stage with cascodes, total gain at least 1000.
     - ``benches/blocks/disc.sp`` (bench ``block_disc``, run by hand) prints the trip points at
       codes 0, 8 and 15, the static trip and the gain.
   * - R15
     - A slewing shaper peaks 0.8 us before the 4 us read at the slow corner.
     - degrades margin
     - The read waits at least twice the slow-corner 830 e peak time.
     - ``pulse`` at ss_000C_1v62 prints the 830 e peak time.
   * - R16
     - M_d's replica gate sits 0.6 V above VBL, which leaves the PMOS source no headroom at
       ss_000C_1v62 with VBL at 0.9 V.
     - breaks function at the slow corner
     - VBL at most 0.85 V at ss_000C_1v62.
     - Row ``vbl`` from ``startup``. The slow-cold crossing is still to be run.
   * - R17
     - A long M_f has a negative drain-source capacitance that eats into C_f.
     - breaks the gain budget
     - M_f no longer than about 2 um.
     - ``replica`` prints the effective C_f.
   * - R18
     - Low-gain discriminator loads count their mismatch in full, and gain spread was left out of
       the pre-trim budget.
     - breaks dispersion
     - Strong-inversion mirrors of tens of um2, range checked against the measured spread.
     - Not built yet: the mismatch run in ``disp``.
   * - R19
     - A comparator pair sized for offset loads SH with about 53 fF.
     - degrades gain and noise
     - C_d about 500 fF, C_i at least 100 fF with the comparator.
     - ``pulse`` gain and ``noise`` shares.
   * - R20
     - The fold pole sits only 2.5 to 4 times above crossover, and a probe in the loop moved OUT
       to a rail.
     - degrades margin
     - Cascode current and fold-node capacitance set for 60 degrees at ss. The loop bench checks
       OUT against G before its figure counts.
     - ``loop`` at every corner with the fold node's wire load.
   * - R21
     - A channel transient with the clock through a bridge or kit inverters runs 8 to 25 times
       longer.
     - breaks CI time
     - tulip_cal's clock is generated on the digital side of d_cosim.
     - The README gives each bench's CPU time at one corner and the time of a whole CI run.
   * - R22
     - The input device gives 25 e white and 40 e 1/f noise, so the total reaches 62 to 66 e.
     - degrades margin
     - Budget updated, noise taken at SH - VBL with the gain of a small sensor pulse.
     - ``noise`` at every corner with each device's share.

A second reading of the plan added the case below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - At ff_070C_1v98 with 50 pA of leakage, RST leaves SENSE at VDD and the bias diode takes
       milliseconds to bring it down. Meanwhile C_c passes about 29 pA into M_f, more than
       I_sat, so OUT ramps and the search runs on a drifting channel.
     - breaks calibration at 70 C
     - ``tulip_cal`` waits SETTLE cycles after RST falls, now 2**21 cycles (52 ms) by default, and
       ``hits_cal`` co-simulates that wait with no help from the bench (see R23).
     - ``hits_cal`` at every corner and at 60 C. The ``startup`` row at ff_070C_1v98 still sees the
       slow SENSE and stays open.

The first landed channel was reviewed as built, by rerunning its benches one corner at a time and
with further AC and transient runs of the same decks. The cases below came from that review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R23
     - ``hits_cal`` passed at ff_070C_1v98 only because a bench switch, closed when hot, tied SENSE
       to an ideal buffer, and the co-simulated controller waited 3072 cycles against the
       product's 2**20. Without it the controller calibrated a railed amplifier.
     - a locked row passed falsely
     - The bench switch and its copy diode are gone, and ``hits_cal`` and its co-simulation
       wrapper run the product's own SETTLE, now 2**21 cycles. A reset that leaves SENSE at its
       operating level was not achieved (three designs are recorded in the design notes).
     - ``hits_cal`` at every corner from a 0 V supply ramp. Row ``startup`` stays open at
       ff_070C_1v98.
   * - R24
     - At 60 C SENSE was still slewing when the 2**20-cycle wait ended, so the threshold found was
       about 39 e high.
     - breaks calibration accuracy
     - SETTLE is 2**21 cycles (52 ms). Between about 45 and 60 C SENSE is still settling when the
       search begins, so the threshold found there is lower once SENSE has settled; at 70 C the
       larger leakage settles it in time.
     - Rows ``hits_cal_60c_1620``, ``hits_cal_60c_zero``, ``hits_cal_60c_above`` and
       ``hits_cal_60c_below`` (tt, 1.8 V, 60 C) test the found code at once, while SENSE is still
       moving, so they cannot show that shift. No bench measures it.
   * - R25
     - VDD reached SH - VBL with 1.57 V/V at 100 kHz, about 157 e per mV of supply.
     - breaks the product in silicon
     - VCPF's hold capacitor moved from VDD to VSS, the fold cascode and its replica got n-wells on
       their sources, the VPIF hold grew to 20 x 20 um, and the sensor bias diode takes its source
       and well from VSQ, a follower of the filtered VCN line.
     - Rows ``supply_e_per_mv`` (at most 10 e/mV from 10 kHz to 10 MHz) and ``supply_steps``
       (20 mV steps with 100 ns edges fire nothing), bench ``supply`` at every corner.
   * - R26
     - A zero-charge injection left 0.55 to 0.69 mV at SH, about 60 e.
     - breaks threshold accuracy
     - The pedestal came from the first switch's release when INJ fell. The injection switch is now
       two low-threshold PMOS switches, one to VINJL while INJ is high and one back to VINJH while
       it is low, and leaves 0.5 to 1.7 e.
     - Row ``pedestal_e`` (at most 20 e at every corner) from ``hits_tt``.
   * - R27
     - The return limiter carried about 1 nA at ss, 21 pA flowed into SENSE, and ``train`` read
       0.111 mV at ss while it was judged at tt only.
     - breaks a project row
     - The proposed return under a quarter of I_sat was built and then dropped: its shaper tail left
       45 to 54 e at the next injection, and at 70 C and 1.62 V it missed the 30 us wait. The
       switched return brings INJN back in under 5 ns. The charge then passes through M_f, whose
       recovery has a time constant of at most 6.4 us (ff_070C_1v62), well inside the 36 us to the
       next injection.
     - Rows ``train`` (four 1620 e injections) and ``train_830`` (four 830 e injections), each at
       most 0.1 mV at every corner, and ``return_us``.
   * - R28
     - Codes 0 and 1 left DISC high with no charge, and the trim step was at least 108 e.
     - degrades dispersion after trim
     - The threshold current is built in ``tdac`` from nine copies of the DAC's own reference, so
       it follows the units over the corners. The step is about 70 e, and codes 0 and 15 sit
       about equally far from 830 e at the extremes of the 30 samples.
     - Bench ``mismatch`` on 30 fixed-seed samples a corner: rows ``trim_low`` (code 0 at most
       830 e), ``trim_high`` (code 15 at least 830 e) and ``trim_step`` (at most 100 e).
   * - R29
     - The SH gain was 9.4 uV/e at tt and 6.9 at ss, and no mismatch run had measured the pre-trim
       spread that the DAC range must cover.
     - risks the dispersion rows
     - The discriminator's pair grew to 51 um2 and its mirror to 128 um2, which took the offset from
       1.4 mV rms to well under 1 mV. The spread at code 8 is 80 to 134 e rms and codes 0 and 15
       bracket 830 e on every sample.
     - Stretch row ``trim_spread`` (sigma at code 8), and ``hits_cal`` on ten mismatch samples at
       each corner.
