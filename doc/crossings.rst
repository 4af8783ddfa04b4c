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
     - access_ns = 1.611, split_min_mv = 1036, read_errors = 0
     - none at this corner
   * - access (decoder, timing, precharge, sense amplifier, sequencer and header wake-up)
     - ss, 85 C, 1.62 V (slow and hot at low supply)
     - access_ns = 2.416, split_min_mv = 688.2, read_errors = 0
     - none at this corner
   * - access (decoder, timing, precharge, sense amplifier, sequencer and header wake-up)
     - ff, 85 C, 1.62 V (fast and hot at low supply)
     - access_ns = 1.705, split_min_mv = 921.6, read_errors = 0
     - none at this corner
   * - access (decoder, timing, precharge, sense amplifier, sequencer and header wake-up)
     - ff, -40 C, 1.98 V (fast and cold at high supply)
     - access_ns = 1.199, split_min_mv = 1325, read_errors = 0
     - none at this corner
   * - write (write driver)
     - ss, -40 C, 1.98 V (slow and cold at high supply)
     - flip_fraction = 0.1647, margin_ns = 1.985, write_errors = 0
     - none at this corner
   * - write (write driver)
     - ss, 85 C, 1.62 V (slow and hot at low supply)
     - flip_fraction = 0.1472, margin_ns = 3.694, write_errors = 0
     - none at this corner
   * - write (write driver)
     - ff, 85 C, 1.62 V (fast and hot at low supply)
     - flip_fraction = 0.1279, margin_ns = 2.711, write_errors = 0
     - none at this corner
   * - write (write driver)
     - ff, -40 C, 1.98 V (fast and cold at high supply)
     - flip_fraction = 0.1391, margin_ns = 1.612, write_errors = 0
     - none at this corner
   * - retention (sleep header and clamp)
     - ss, -40 C, 1.98 V (slow and cold at high supply)
     - current_ua = 1.643e-05, vdda_v = 1.198, limit_v = 0.9478, margin_v = 0.25
     - row retention_current, met on the schematic: 1.64303e-05 uA (at most 5) at ss temp=-40.0 vdd=1.98
   * - retention (sleep header and clamp)
     - ss, 85 C, 1.62 V (slow and hot at low supply)
     - current_ua = 0.006935, vdda_v = 1.065, limit_v = 0.8155, margin_v = 0.25
     - row retention_current, met on the schematic: 0.00693464 uA (at most 5) at ss temp=85.0 vdd=1.62
   * - retention (sleep header and clamp)
     - ff, 85 C, 1.62 V (fast and hot at low supply)
     - current_ua = 0.1307, vdda_v = 0.9338, limit_v = 0.6838, margin_v = 0.25
     - row retention_current, met on the schematic: 0.130722 uA (at most 5) at ff temp=85.0 vdd=1.62
   * - retention (sleep header and clamp)
     - ff, -40 C, 1.98 V (fast and cold at high supply)
     - current_ua = 4.97e-05, vdda_v = 1.392, limit_v = 1.142, margin_v = 0.25
     - row retention_current, met on the schematic: 4.97012e-05 uA (at most 5) at ff temp=-40.0 vdd=1.98
