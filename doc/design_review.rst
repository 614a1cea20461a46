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
     - Symmetrical OTA, the PMOS pair folded through NMOS mirrors to a cascoded output mirror.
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
     - Mirrors near weak inversion with large area for offset, and the cascode bias resistor set
       so that both output devices stay saturated with vctl at 1.3 V.
     - int_headroom at every corner (rows int_pair_headroom and int_output_headroom).
