Wake-up with one bank off
=========================

Written by ``make wakeup-one-bank`` (``scripts/wakeup_one_bank.py``) from schematic runs of the wakeup
bench with the extracted element and RET = 01: bank 0 is kept at the balance's retention level and bank
1 starts with its rail and cells at ground. The wake-up is the release of PD to the last rising Q of the
first read (word 6, bank 0); word 9 of bank 1 is then written and read. Data errors count the kept
bank's cells and word 9, and the cells between the rails are those of bank 1 with a storage node between
20% and 80% of its rail at the first read's clock edge. The rows are 200 ns, 20 mA, no data error and no
cell between the rails; CI runs ss and ff. The runs took 47 CPU minutes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wake-up (ns)
     - Peak supply (mA)
     - Droop (mV)
     - Data errors
     - Cells between rails
     - Rows
   * - tt, 1.8 V, 27 C
     - 101.5
     - 3.763
     - 36.5
     - 0
     - 0
     - met
   * - ss, 1.62 V, -40 C
     - 102.5
     - 2.35
     - 17.5
     - 0
     - 34
     - not met
   * - ff, 1.98 V, 85 C
     - 101
     - 5.967
     - 49.5
     - 0
     - 0
     - met
   * - sf, 1.62 V, -40 C
     - 102.1
     - 2.284
     - 16.1
     - 0
     - 0
     - met
   * - fs, 1.62 V, 85 C
     - 101.9
     - 3.654
     - 15.5
     - 0
     - 0
     - met
