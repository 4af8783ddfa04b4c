Sense amplifier offset
======================

The sense amplifier is an untrimmed StrongARM latch whose offset sigma is budgeted at 15 mV, so the
smallest bitline split at SAE must be at least 90 mV. Its input offset was found for 30 fixed-seed
mismatch samples at each corner (seeds 1 to 30), each sample one ngspice run by ``signoff sim`` with
the kit's mismatch models, in ``make sense-offset`` (``scripts/sense_offset.py``, which writes this
file), in 21 CPU minutes.

The bench holds the sense amplifier in the column, between the two extracted elements, the precharge
and the write driver, with the other fifteen columns as loads on SAE and READY. Each bitline is fed
through 10 kohm about a common mode 45 mV under the supply, which is that of a 90 mV split with one
bitline still precharged. SAE rises through a buf_6 at 2 ns and Q is read at 7.8 ns. The split (BL
less BLB) at which Q changes was bisected to 0.1 mV from 150 mV either way, within one run, so every
step sees the same mismatch draw. A positive offset needs BL higher than BLB by that much to read a
1. The blocks are schematics and the element is extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean (mV)
     - Sigma (mV)
     - Largest (mV)
     - Samples
   * - tt
     - -0.19
     - 7.49
     - 13.66
     - 30
   * - ss
     - -0.49
     - 6.72
     - 12.05
     - 30
   * - sf
     - -0.31
     - 6.87
     - 12.27
     - 30
