Corner crossings
================

Each block's shortest bench was run once at the crossings of process, temperature and supply
that the specification's ranges allow beyond its five corners, on the netlists that
``signoff sim`` simulates (the extracted element where it is drawn, schematics elsewhere),
without mismatch. The table was written by ``scripts/crossings.py`` (``make crossings``).

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Figures
     - Rows judged by signoff at that crossing
   * - strike (DICE array)
     - ss, -40 C, 1.98 V (slow and cold at high supply)
     - upsets = 0
     - row strike, met on the schematic: 0 (at most 0) at ss temp=-40.0 vdd=1.98
   * - strike (DICE array)
     - ss, 85 C, 1.62 V (slow and hot at low supply)
     - upsets = 0
     - row strike, met on the schematic: 0 (at most 0) at ss temp=85.0 vdd=1.62
   * - strike (DICE array)
     - ff, 85 C, 1.62 V (fast and hot at low supply)
     - upsets = 0
     - row strike, met on the schematic: 0 (at most 0) at ff temp=85.0 vdd=1.62
   * - strike (DICE array)
     - ff, -40 C, 1.98 V (fast and cold at high supply)
     - upsets = 0
     - row strike, met on the schematic: 0 (at most 0) at ff temp=-40.0 vdd=1.98
   * - access (decoder, timing, precharge, sense amplifier, sequencer and header wake-up)
     - ss, -40 C, 1.98 V (slow and cold at high supply)
     - access_ns = 1.673, perr_ns = 2.399, split_min_mv = 985.9, read_errors = 0
     - none at this corner
   * - access (decoder, timing, precharge, sense amplifier, sequencer and header wake-up)
     - ss, 85 C, 1.62 V (slow and hot at low supply)
     - access_ns = 2.478, perr_ns = 3.582, split_min_mv = 630, read_errors = 0
     - none at this corner
   * - access (decoder, timing, precharge, sense amplifier, sequencer and header wake-up)
     - ff, 85 C, 1.62 V (fast and hot at low supply)
     - access_ns = 1.757, perr_ns = 2.529, split_min_mv = 885.6, read_errors = 0
     - none at this corner
   * - access (decoder, timing, precharge, sense amplifier, sequencer and header wake-up)
     - ff, -40 C, 1.98 V (fast and cold at high supply)
     - access_ns = 1.228, perr_ns = 1.758, split_min_mv = 1275, read_errors = 0
     - none at this corner
   * - parity_strike (xor2, read tree and READY gate)
     - ss, -40 C, 1.98 V (slow and cold at high supply)
     - upset = 1, perr_detected = 1
     - row parity_strike, met on the schematic: 1 (at least 1) at ss temp=-40.0 vdd=1.98
   * - parity_strike (xor2, read tree and READY gate)
     - ss, 85 C, 1.62 V (slow and hot at low supply)
     - upset = 1, perr_detected = 1
     - row parity_strike, met on the schematic: 1 (at least 1) at ss temp=85.0 vdd=1.62
   * - parity_strike (xor2, read tree and READY gate)
     - ff, 85 C, 1.62 V (fast and hot at low supply)
     - upset = 1, perr_detected = 1
     - row parity_strike, met on the schematic: 1 (at least 1) at ff temp=85.0 vdd=1.62
   * - parity_strike (xor2, read tree and READY gate)
     - ff, -40 C, 1.98 V (fast and cold at high supply)
     - upset = 1, perr_detected = 1
     - row parity_strike, met on the schematic: 1 (at least 1) at ff temp=-40.0 vdd=1.98
   * - write (write driver)
     - ss, -40 C, 1.98 V (slow and cold at high supply)
     - flip_fraction = 0.1704, margin_ns = 1.967, write_errors = 0
     - none at this corner
   * - write (write driver)
     - ss, 85 C, 1.62 V (slow and hot at low supply)
     - flip_fraction = 0.1516, margin_ns = 3.676, write_errors = 0
     - none at this corner
   * - write (write driver)
     - ff, 85 C, 1.62 V (fast and hot at low supply)
     - flip_fraction = 0.1315, margin_ns = 2.699, write_errors = 0
     - none at this corner
   * - write (write driver)
     - ff, -40 C, 1.98 V (fast and cold at high supply)
     - flip_fraction = 0.1436, margin_ns = 1.603, write_errors = 0
     - none at this corner
   * - retention (sleep header and clamp)
     - ss, -40 C, 1.98 V (slow and cold at high supply)
     - current_ua = 1.828e-05, vdda_v = 1.189, limit_v = 0.9395, margin_v = 0.25
     - row retention_current, met on the schematic: 1.82833e-05 uA (at most 5) at ss temp=-40.0 vdd=1.98
   * - retention (sleep header and clamp)
     - ss, 85 C, 1.62 V (slow and hot at low supply)
     - current_ua = 0.007355, vdda_v = 1.057, limit_v = 0.8073, margin_v = 0.25
     - row retention_current, met on the schematic: 0.00735548 uA (at most 5) at ss temp=85.0 vdd=1.62
   * - retention (sleep header and clamp)
     - ff, 85 C, 1.62 V (fast and hot at low supply)
     - current_ua = 0.1378, vdda_v = 0.9255, limit_v = 0.6755, margin_v = 0.25
     - row retention_current, met on the schematic: 0.13778 uA (at most 5) at ff temp=85.0 vdd=1.62
   * - retention (sleep header and clamp)
     - ff, -40 C, 1.98 V (fast and cold at high supply)
     - current_ua = 5.387e-05, vdda_v = 1.385, limit_v = 1.135, margin_v = 0.25
     - row retention_current, met on the schematic: 5.38732e-05 uA (at most 5) at ff temp=-40.0 vdd=1.98
