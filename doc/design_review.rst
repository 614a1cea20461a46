Design review
=============

The plan was reviewed before design work against the specification. Each fault below was shown
with a concrete failing case, the plan was changed, and the case is now covered by a bench or run.
Benches are named as in the sign-off configuration; a figure that they print is judged at every
corner of the lock unless the table says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - At ss, -40 C, 1.62 V an nfet_01v8_lvt control pair at vctl 0.5 V cuts off its vctl side, so
       every tail starves at least gain. A PMOS pair cannot reach 1.3 V.
     - serious
     - nfet_01v8_lvt pair with two tail sinks and a degeneration resistor between them, control
       range 0.8 V to 1.3 V around vcref near 1.05 V.
     - gc_range (steering share s within 0.02 of 0 and 1 at the ends, rows gc_residue_low and
       gc_residue_high) and fwd_law at every corner.
   * - DR2
     - At least gain and ss_cold, balanced input and load currents with pfet_01v8 loads pull the
       cell output to about 0.6 V, which turns off the triode sense devices and puts the next
       tail in triode.
     - serious
     - pfet_01v8_lvt loads, replica and sense, r = 2, least-gain input overdrive near 0.1 V, and
       a headroom table closed at both control ends by the error budget.
     - headroom bench (rows headroom_sink, headroom_bleed, headroom_sense, headroom_out_pair),
       ``make budget`` at ss_cold, fwd_p1db and cmfb at every corner.
   * - DR3
     - The ends of the control span move as mobility times R, so at 85 C the pair does not
       switch fully and at -40 C the load current at most gain heads for zero.
     - serious
     - The pair switches fully at both ends, floors come from mirror ratios, and ig is set by a
       voltage across a res_high_po resistor matched to the degeneration. vcref comes from a
       Vgs multiplier biased where its threshold and overdrive drifts cancel.
     - gc_range at every corner (s and bleed share, row gc_bleed_share), fwd_ac gain_max at
       ss_hot. The step-up settling at ff_cold is part of the model, which is not built yet.
   * - DR4
     - A full-wave peak detector holds A + abs(Vos), so 27 mV of output-stage offset regulates the
       output to 173 mV.
     - serious
     - The detector has its own coupling onto its own bias node.
     - det_offset (30 mV of differential DC moves vdet by at most 1 %, row det_dc_rejection),
       and the loop at 5 mV over 30 seeded mismatch samples of the whole circuit, the output
       stage's offset included (row loop_mismatch).
   * - DR5
     - A mirror-charged hold still follows the output common mode, so vdet sits above vref with
       no signal and the loop goes to least gain.
     - serious
     - The rectifier is compared with a matched no-signal replica on the same bias node, and the
       difference current is mirrored into a hold capacitor and a res_high_po resistor to vss.
       The signal is turned into current by followers across a res_high_po resistor, so k_det is
       a ratio of like resistors.
     - det_transfer (det_zero within 20 mV, k_det within 0.5 dB of 2, rows det_zero and
       det_gain) and the loop bench.
   * - DR6
     - A single-stage OTA with its PMOS pair at 0.40 V leaves saturation near 1.05 V at ss_cold,
       so the loop cannot reach most gain.
     - serious
     - Symmetrical OTA, the PMOS pair folded through cascoded NMOS mirrors to a PMOS output mirror
       (cascoded until the second revision's clamp put the top end at up to 1.36 V; see case 2).
     - int_dc (output reaches 0.75 V and 1.35 V, rows int_reach_low and int_reach_high) and the
       loop at 0.5 mV.
   * - DR7
     - At 2.5 uA per branch and 1 uS, a 1.1 % mirror error is 27 mV of input offset.
     - serious
     - Branch current near 0.25 uA, large mirror and tail devices, cascoded output.
     - int_offset, 30 seeded samples at tt, mean plus and minus three sigma within 14 mV (row
       int_offset).
   * - DR8
     - About 25 mV rms of wideband output noise at 0.5 mV input is read as amplitude.
     - serious
     - A pole near 15 MHz at the detector input and a noise line in the error budget.
     - det_noise (20 mV rms of seeded noise on 200 mV moves vdet by at most 0.3 dB, row
       det_noise_reading). The model's sweep with noise is not built yet.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Bleed, sink and load mismatch at most gain can cut off a starved load, and no row saw the
       gain under mismatch.
     - serious
     - The offset bench's mismatch run also records each sample's 5 MHz gain and its smallest
       load current.
     - offset bench, 30 seeded samples at tt (rows mismatch_gain, at least 55 dB in every sample,
       and mismatch_load, at least 5 uA in every sample).
   * - 2
     - At ss_cold and 1.62 V the integrator's output mirror and cascode, and its PMOS pair at
       vdet = 0.04 V, have too little headroom for 0.4 V of mirror overdrive.
     - serious
     - Mirrors near weak inversion with large area for offset. The PMOS output side is one L 20
       device since the clamp's top end follows vcref (1.36 V at fs, 85 C, 1.62 V), where a mirror
       and cascode keep at most 38 mV each (failures, "Integrator output mirror at the clamp's top
       end").
     - int_headroom at every corner (rows int_pair_headroom and int_output_headroom).

Review of the first circuit
---------------------------

The first circuit was reviewed as netlists, benches and waveforms, and its short benches were run at
points of the specification's ranges outside the lock's first four corners. The lock gained the
fs_hot corner (fs, 85 C, 1.62 V, low passives), and the other crossings of the ranges form the
configuration ``signoff/agc_crossings.toml``, which CI runs whole like ``signoff/agc.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - fwd_ac at fs, 85 C, 1.62 V with low passives gave 34.2 dB at most gain and 11.2 dB at least
       gain. The bleeds sat 86 mV inside triode, vcref rose to 1.167 V and ig followed 1/R.
     - serious
     - Load-side sinks from the ib family, 600/2 um bleeds and a tail of 7 ia units; ia spans 0.25
       to 1.75 and ib 0.55 to 1.45, so the load Vsg moves little; gain_ctrl's reference fed from
       ig and an injected dead zone on the steering diodes, so the pair steers fully.
     - fwd_ac, gc_range and headroom at the five lock corners and the twelve crossings (rows
       gain_max, gain_min, gc_residue_low, gc_residue_high, headroom_bleed in both
       configurations).
   * - R2
     - At ss, -40 C, 1.62 V with low passives the output stage's tail sat 11 mV short of its Vdsat,
       biased from the last cell's replica.
     - serious
     - The output stage makes its own input bias vcm for the second coupling network.
     - headroom at every corner and crossing (row headroom_sink, the output-stage tail and its bias
       source are judged).
   * - R3
     - gain_ctrl's R1 and R4 and peak_det's RDEG and ROUT were 1 um wide, a width the kit does not
       draw.
     - serious
     - All four at 1.41 um with their resistance kept (checked by simulation at tt).
     - gc_range and det_transfer at every corner and crossing. LVS of the drawn core is not run
       yet, because the core is not drawn.
   * - R4
     - The headroom post-processing filed the output stage's M2 as a tail sink and never judged the
       cells' input pairs.
     - moderate
     - Every device is filed by its full path in one table; a device the table does not know, or one
       not printed, fails; the input pairs have their own row.
     - ``make test`` (tests/test_headroom.py, unequal values in both orders, a real log in
       tests/cases), row headroom_in_pair.
   * - R5
     - fwd_p1db gave 65.5 mV at ss_cold after three resizings.
     - serious
     - The first cell is vga_input: split tails with RS between the sources, and MSH across RS gated
       by vctl, so the pair is degenerated at least gain and not at most gain.
     - fwd_p1db and fwd_noise at every corner and crossing (rows p1db and noise); the planted fault
       tests/faults/degeneration_length_typo.patch was caught by p1db while the core was schematic
       (it no longer reaches the extracted core, see design failures).
   * - R6
     - ``make test`` on a fresh machine stopped at the missing Python packages.
     - moderate
     - requirements.txt, installed by a make prerequisite of ``make test`` and ``make signoff``.
     - ``.ci/run`` calls exactly those two commands.
   * - R7
     - A failure note gave the sense devices as L = 2 um; the netlist has 1/4 um.
     - minor
     - The note states what is drawn.
     - doc/failures.rst, "Common-mode loop at 26 degrees at ss_cold".
   * - R8
     - The mismatch margins were sized below the plan, and the least load current under mismatch was
       not known after the redesign.
     - risk
     - Measured: the redesign keeps the least load current far from its row; no area was raised.
     - offset, 30 seeded samples at tt (rows output_offset, mismatch_gain, mismatch_load), and the
       loop at 5 mV over 30 samples (row loop_mismatch).
   * - V1
     - The first crossing list held neither the worst most-gain point (ff, 85 C, 1.98 V, low
       passives) nor the worst least-gain point (ff, 85 C, 1.62 V, high passives).
     - serious
     - The hot crossings split into ff, fs and sf at 85 C with 1.98 V and low passives and with
       1.62 V and high passives.
     - ``signoff/agc_crossings.toml``, whose fwd_ac, gc_range and headroom rows run there.
   * - V2
     - The first circuit's transistor loop at tt settled in 17.7 and 20.9 us after the 20 dB steps
       up and in 36.7 and 36.9 us after the steps down, so the fastest step was already under the
       20 us floor and the speed could spread little over the corners. Measured again on the
       circuit as it stood before the fix, the steps rang: after 0.5 to 5 mV the output fell to
       63 mV before it came back, and the four steps took 37.4, 50.0, 18.7 and 23.2 us at tt. The
       loop crossed over near 46 kHz, close to the integrator's mirror poles (about 130 kHz small
       signal), and an integrator driven past full switching starves one mirror and keeps sinking
       current for about 6 us after its input has come back (the integrator's step response).
     - serious
     - The integrating capacitor is four times larger (72 MIM units with 72 more stacked over them,
       262 pF at tt) and the integrator's source resistor is halved to 675 kOhm, so Gm/C and the
       slew rate both fall and the crossover sits well below the mirror and detector poles. The
       model takes the integrator current's rise and fall times from a large-step bench, not from
       its small-signal poles.
     - model at every lock corner and crossing (rows settle_up and settle_down, 22.7 to 79.0 us at
       the lock corners and 27.7 to 78.2 us at the crossings, in ``signoff sim`` on the schematics);
       steps at every lock corner (row settle_ratio, transistors over model 0.91 to 1.10); the
       planted fault tests/faults/integrator_cap_typo.patch, aimed at settle_down.
   * - V3
     - With the drawn core listed, signoff hands the benches one flat extracted vga_core with
       renumbered devices, so the probes ``@m.xfwd.xcore...`` in headroom and offset would stop the
       run, and the 14 wire-load capacitors in vga_core.spice are ideal elements that LVS refuses.
     - serious
     - headroom and offset are built on benches/include/forward_leaves.sp, the forward path from its
       leaf cells with the estimated core wire loads of benches/include/core_wires.sp; vga_core.spice
       holds instances only; every bench that instantiates vga_core reads ports and nets, and the loop
       command takes the core from ``$SIGNOFF_NETLIST`` through its ``cell`` list.
     - ``signoff run signoff/agc.toml`` and ``signoff/agc_crossings.toml`` with the layout listed: LVS
       of vga_core matches and the rows run on the extraction; ``make test`` (tests/test_fixtures.py
       holds the leaf fixture to the same connections as the core and forward netlists).

Review of the revised architecture
----------------------------------

Three changes depart from the plan: the input cell vga_input (split tails with RS between the
sources, bypassed by MSH under vctl), gain_ctrl's reference from ig with a dead zone injected on the
steering diodes, and the integrator of V2 (262 pF of stacked MIM, 675 kOhm between the sources). They
were reviewed against the specification and the plan alone, with schematic runs at the worst points
of the ranges, at commit b11aecc.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N1
     - Acquisition after silence. With no input the integrator drives vctl to its rail (1.598 V at
       fs, 85 C, 1.62 V, high passives), past the law's flat end above about 1.2 V, and slews back
       at about 2 mV/us. A 50 mV burst then keeps the transistor output clipped for 250 us at tt and
       settles to 1 dB in 316.7 us; the model gives 335.7 us at that crossing and about 630 us from
       vctl at 0. No row of the specification covers acquisition.
     - moderate
     - None yet. A clamp on the integrator's output that tracks gain_ctrl's reference (which moves
       0.24 V over the corners), or a faster attack while vdet sits far above vref, is the remedy;
       it stands on the pending list.
     - A scratch transient of the whole loop at tt from vctl 1.6 V, 400 us, and a model run from the
       rail at fs_hot_lv_high; no bench row yet.
   * - N2
     - The stacked capacitors could not be drawn as netlisted: both had vctl on c0, so the metal 4
       shared by the top plate of C1 and the bottom plate of C2 would be vctl for one and vss for the
       other. The stack takes about 68,700 um2.
     - moderate
     - C2 is turned over (c0 on vss), so metal 4 is vctl for both and is shielded by metal 3 and
       metal 5 on vss. The kit's model of either capacitor is symmetric, so no figure moves.
     - The netlist of the integrator (``XC2 vss vctl``); LVS once the integrator is drawn.
   * - N3
     - The noise row is judged at vctl 1.3 V, where MSH is fully on. At the vctl where the loop holds
       a 0.5 mV input, MSH only partly bypasses RS: 14.75 nV/rtHz at sf, 85 C, 1.62 V, high passives
       (51.6 dB) and about 14.4 nV/rtHz at ss_hot, against at most 15.
     - risk
     - None: the row holds as the specification states it (maximum gain). The margin at the
       operating point is recorded here.
     - Scratch .noise runs at the settled vctl, sf and ss at 85 C.
   * - N4
     - The compression row is judged at vctl 0.8 V, where MSH is off and RS degenerates the pair
       fully. With 50 mV in, the loop at tt sits at 0.975 V, where the 1 dB compression point is
       58.7 mV, so 50 mV is about 0.8 dB compressed there.
     - risk
     - None: the row holds as the specification states it (minimum gain). The loop regulates the
       output amplitude, which the compression does not move; the third harmonic at 50 mV is in
       the datasheet.
     - fwd_p1db at tt with vctl at 0.9754 V (scratch copy of the bench).
   * - N5
     - The steps bench ran the core without its estimated wire loads, and its 50 to 5 mV step
       started from an unsettled loop (184.7 mV before the step at tt).
     - minor
     - The bench adds the core's wire loads of benches/include/core_wires.sp inside vga_core, and
       starts each step from the model's rest at the first input, compression included. It has since
       moved to the core's merged extraction, which carries the drawn wiring.
     - the transistor steps at every lock corner, now in the loop bench (row settle_ratio).

The second revision makes the control range the integrator's reach, clamped to vcref - W and
vcref + W, and asks for a law that is straight in dB across it. It was reviewed against the
specification and the plan, with one operating-point run at ss, -40 C, 1.62 V and one run of the
project's model. Its cases are below. The clamp, the staggered law, the bypass drive and the bench
ends are built; the straight-line fit and the step budget are not met and stand on the pending list
under their own keys.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - With staggered steering the cells leave most gain and reach least gain in the same order. With
       ends at 57 and 7 dB the 50 mV point lies 40 % into the lowest quarter and the 0.5 mV point
       60 % into the highest, so an input cell on an end quarter is mid-transition at one of them.
     - serious
     - Staggered steering with four weak-inversion pairs tapped on the vcref string. The cells steer
       from the back of the chain (cell 4, cell 3, the input cell, cell 2), so the input cell takes
       the third quarter (design failures, "Compression at the 50 mV operating point").
     - fwd_law prints each cell's steering centre; op_p1db (p1db_operating) and op_noise
       (noise_operating) at the loop's operating points, every lock corner.
   * - L2
     - At ss_cold MSH goes from 26.5 kOhm to 0.27 kOhm between vctl 0.70 and 1.00 V, set by the input
       common mode and body effect, while the 50 mV point moves from 0.72 to 1.0 V with vcref. At
       ss_cold it finds MSH near RS.
     - serious
     - MSH driven from gain_ctrl's vsh, from the input cell's and cell 3's steering, at least 10 RS
       at the 50 mV point and at most RS / 4 at the 0.5 mV point.
     - bypass (rows bypass_off and bypass_on), every corner and crossing.
   * - L3
     - The model with tt blocks and a straight 7 to 59 dB law over 1.05 +- 0.25 V gives steps of 44/35,
       55/55 and 51/79 us for 65, 100 and 140 pF, and bursts of 76, 102 and 118 us, so steps budgeted to
       80 us acquire in about 120 us.
     - serious
     - Acquisition within 150 us from the clamp's top end (row acquisition), the integrator's
       capacitor resized to 27 stacked units a layer. The 25 to 55 us step budget is missed at
       ss_cold (pending, loop_resize; design failures, "Loop resizing for the straight law").
     - model (acquire_us) at every corner and crossing; the loop bench prints the transistor burst
       (tacquire_us) at tt and ss_cold beside the model's.
   * - L4
     - A true exponential with a fixed W spans 52 dB at ss_hot and needs 100:1 a cell at ss_cold, so it
       runs into the floors about 75 mV inside each end. An unbuffered attenuator would need more than
       58 MOhm of res_high_po.
     - serious if chosen
     - Not chosen: the staggered law was built instead (L1). Its fit error stands on the pending
       list (law).
     - fwd_law over the whole clamp range at every corner and crossing (law_span_high,
       law_span_low, law_slope and the stretch row gain_law_fit).
   * - L5
     - The operating points sit 38 to 48 mV inside the clamp ends. A one-device clamp in weak
       inversion needs 110 to 170 mV to fall from full current to 1.5 %, and at 85 C it carries 170 nA
       at the 0.5 mV point, so the output falls to 151 mV.
     - moderate
     - An amplified clamp in the integrator: W = vref RH / RX from an OTA and follower, comparator
       pairs on vctl against vcref whose excess is mirrored 20 times onto vctl. The model takes its
       current against vctl from the integrator's bench, and the budget has a clamp line.
     - int_clamp (ends, knees and leakage 40 mV inside) and the model's clamp_leak row, 5 dB of law
       inside either end, at every corner and crossing.
   * - L6
     - headroom, cmfb, offset, pwr, gc_range and int_headroom hold 0.8 and 1.3 V. Where vcref reads
       1.158 V the most-gain end is 1.408 V, 11 to 14 dB above what they judge.
     - moderate
     - Every bench that sets vctl takes the clamp's ends from an operating point of two open-loop
       integrators (benches/include/clamp_probe.sp) at its corner. cm_step, which runs on the core
       alone in vga_core.toml, still holds 0.8 and 1.3 V.
     - Each of those benches prints clamp_top_v and clamp_bottom_v, the vctl it used.
   * - L7
     - 300/1 um bleeds gave gain_max 55.4 dB at ff, 85 C, 1.62 V.
     - risk
     - Any change to the bleeds is run at the hot crossings first.
     - fwd_ac at the hot crossings of agc_crossings.toml.
