Comparator offset at the extreme corners
========================================

The offset row is held at tt with 30 fixed seeds. The same 30 seeds were run at ss_cold and
ff_hot by ``make offsets`` (tools/record_runs.py), which writes this file from its runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Row
     - Sigma
     - Netlist
     - Run
   * - ss_cold
     - comparator_offset
     - 3.995 mV
     - schematic
     - ``signoff sim signoff/sar_adc.toml comparator_offset --corner ss_cold --samples 30``
   * - ss_cold
     - comparator_offset_stretch
     - 3.995 mV
     - schematic
     - ``signoff sim signoff/sar_adc.toml comparator_offset --corner ss_cold --samples 30``
   * - ff_hot
     - comparator_offset
     - 3.989 mV
     - schematic
     - ``signoff sim signoff/sar_adc.toml comparator_offset --corner ff_hot --samples 30``
   * - ff_hot
     - comparator_offset_stretch
     - 3.989 mV
     - schematic
     - ``signoff sim signoff/sar_adc.toml comparator_offset --corner ff_hot --samples 30``
