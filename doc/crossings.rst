Crossings
=========

Each block's shortest bench was run once at the crossings that the supply, temperature and
passive ranges allow beyond the three locked corners. This file is written by
``make crossings`` (tools/record_runs.py) from the runs it lists; every figure is from the
netlist named in its row, and a row that misses its limit is listed in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Block
     - Crossing
     - Row
     - Figure
     - Netlist
     - Run
   * - comparator, output latch
     - ss, 1.62 V, 105 C
     - comparator_noise
     - 0.8897 mV
     - schematic
     - ``signoff sim signoff/sar_adc.toml comparator_noise --corner ss_cold --at temp=105``
   * - comparator, output latch
     - ff, 1.62 V, -40 C
     - comparator_noise
     - 0.6485 mV
     - schematic
     - ``signoff sim signoff/sar_adc.toml comparator_noise --corner ff_hot --at vdd=1.62 --at temp=-40``
   * - comparator, output latch
     - ss, 1.62 V, -40 C, passives low
     - comparator_noise
     - 0.6877 mV
     - schematic
     - ``signoff sim crossings/sar_adc.toml comparator_noise --corner ss_low_passives``
   * - comparator, output latch
     - ff, 1.98 V, 105 C, passives high
     - comparator_noise
     - 0.9847 mV
     - schematic
     - ``signoff sim crossings/sar_adc.toml comparator_noise --corner ff_high_passives``
   * - comparator, output latch
     - ss, 1.62 V, 105 C
     - comparator_decision
     - 15.24 ns
     - schematic
     - ``signoff sim signoff/sar_adc.toml comparator_delay --corner ss_cold --at temp=105``
   * - comparator, output latch
     - ff, 1.62 V, -40 C
     - comparator_decision
     - 16.03 ns
     - schematic
     - ``signoff sim signoff/sar_adc.toml comparator_delay --corner ff_hot --at vdd=1.62 --at temp=-40``
   * - comparator, output latch
     - ss, 1.62 V, -40 C, passives low
     - comparator_decision
     - 15.65 ns
     - schematic
     - ``signoff sim crossings/sar_adc.toml comparator_delay --corner ss_low_passives``
   * - comparator, output latch
     - ff, 1.98 V, 105 C, passives high
     - comparator_decision
     - 7.215 ns
     - schematic
     - ``signoff sim crossings/sar_adc.toml comparator_delay --corner ff_high_passives``
   * - sampler
     - ss, 1.62 V, 105 C
     - sampler_stress
     - 1.698 V
     - schematic
     - ``signoff sim signoff/sar_adc.toml sampler_stress --corner ss_cold --at temp=105``
   * - sampler
     - ss, 1.62 V, 105 C
     - track_bus_dip
     - -0.04527 V
     - schematic
     - ``signoff sim signoff/sar_adc.toml sampler_stress --corner ss_cold --at temp=105``
   * - sampler
     - ff, 1.62 V, -40 C
     - sampler_stress
     - 1.729 V
     - schematic
     - ``signoff sim signoff/sar_adc.toml sampler_stress --corner ff_hot --at vdd=1.62 --at temp=-40``
   * - sampler
     - ff, 1.62 V, -40 C
     - track_bus_dip
     - -0.06749 V
     - schematic
     - ``signoff sim signoff/sar_adc.toml sampler_stress --corner ff_hot --at vdd=1.62 --at temp=-40``
   * - sampler
     - ss, 1.62 V, -40 C, passives low
     - sampler_stress
     - 1.717 V
     - schematic
     - ``signoff sim crossings/sar_adc.toml sampler_stress --corner ss_low_passives``
   * - sampler
     - ss, 1.62 V, -40 C, passives low
     - track_bus_dip
     - -0.05622 V
     - schematic
     - ``signoff sim crossings/sar_adc.toml sampler_stress --corner ss_low_passives``
   * - sampler
     - ff, 1.98 V, 105 C, passives high
     - sampler_stress
     - 2.075 V
     - schematic
     - ``signoff sim crossings/sar_adc.toml sampler_stress --corner ff_high_passives``
   * - sampler
     - ff, 1.98 V, 105 C, passives high
     - track_bus_dip
     - -0.07451 V
     - schematic
     - ``signoff sim crossings/sar_adc.toml sampler_stress --corner ff_high_passives``
   * - hold units and driver
     - ss, 1.62 V, 105 C
     - hold_error
     - 0.9643 LSB
     - schematic
     - ``signoff sim signoff/sar_adc.toml hold_sampling --corner ss_cold --at temp=105``
   * - hold units and driver
     - ss, 1.62 V, 105 C
     - track_settling
     - 0.07281 LSB
     - schematic
     - ``signoff sim signoff/sar_adc.toml hold_sampling --corner ss_cold --at temp=105``
   * - hold units and driver
     - ss, 1.62 V, 105 C
     - hold_settling
     - 0.0002731 LSB
     - schematic
     - ``signoff sim signoff/sar_adc.toml hold_sampling --corner ss_cold --at temp=105``
   * - hold units and driver
     - ss, 1.62 V, 105 C
     - hold_short_leakage
     - 3.471 nA
     - schematic
     - ``signoff sim signoff/sar_adc.toml hold_sampling --corner ss_cold --at temp=105``
   * - hold units and driver
     - ss, 1.62 V, 105 C
     - sampling_order
     - 0.5 ns
     - schematic
     - ``signoff sim signoff/sar_adc.toml hold_sampling --corner ss_cold --at temp=105``
   * - hold units and driver
     - ss, 1.62 V, 105 C
     - tracking_order
     - 0.595 ns
     - schematic
     - ``signoff sim signoff/sar_adc.toml hold_sampling --corner ss_cold --at temp=105``
   * - hold units and driver
     - ff, 1.62 V, -40 C
     - hold_error
     - 1.092 LSB
     - schematic
     - ``signoff sim signoff/sar_adc.toml hold_sampling --corner ff_hot --at vdd=1.62 --at temp=-40``
   * - hold units and driver
     - ff, 1.62 V, -40 C
     - track_settling
     - 0.004065 LSB
     - schematic
     - ``signoff sim signoff/sar_adc.toml hold_sampling --corner ff_hot --at vdd=1.62 --at temp=-40``
   * - hold units and driver
     - ff, 1.62 V, -40 C
     - hold_settling
     - 9.474e-15 LSB
     - schematic
     - ``signoff sim signoff/sar_adc.toml hold_sampling --corner ff_hot --at vdd=1.62 --at temp=-40``
   * - hold units and driver
     - ff, 1.62 V, -40 C
     - hold_short_leakage
     - 0.02802 nA
     - schematic
     - ``signoff sim signoff/sar_adc.toml hold_sampling --corner ff_hot --at vdd=1.62 --at temp=-40``
   * - hold units and driver
     - ff, 1.62 V, -40 C
     - sampling_order
     - 0.392 ns
     - schematic
     - ``signoff sim signoff/sar_adc.toml hold_sampling --corner ff_hot --at vdd=1.62 --at temp=-40``
   * - hold units and driver
     - ff, 1.62 V, -40 C
     - tracking_order
     - 0.438 ns
     - schematic
     - ``signoff sim signoff/sar_adc.toml hold_sampling --corner ff_hot --at vdd=1.62 --at temp=-40``
   * - hold units and driver
     - ss, 1.62 V, -40 C, passives low
     - hold_error
     - 1.046 LSB
     - schematic
     - ``signoff sim crossings/sar_adc.toml hold_sampling --corner ss_low_passives``
   * - hold units and driver
     - ss, 1.62 V, -40 C, passives low
     - track_settling
     - 0.006512 LSB
     - schematic
     - ``signoff sim crossings/sar_adc.toml hold_sampling --corner ss_low_passives``
   * - hold units and driver
     - ss, 1.62 V, -40 C, passives low
     - hold_settling
     - 3.413e-05 LSB
     - schematic
     - ``signoff sim crossings/sar_adc.toml hold_sampling --corner ss_low_passives``
   * - hold units and driver
     - ss, 1.62 V, -40 C, passives low
     - hold_short_leakage
     - 0.002025 nA
     - schematic
     - ``signoff sim crossings/sar_adc.toml hold_sampling --corner ss_low_passives``
   * - hold units and driver
     - ss, 1.62 V, -40 C, passives low
     - sampling_order
     - 0.594 ns
     - schematic
     - ``signoff sim crossings/sar_adc.toml hold_sampling --corner ss_low_passives``
   * - hold units and driver
     - ss, 1.62 V, -40 C, passives low
     - tracking_order
     - 0.652 ns
     - schematic
     - ``signoff sim crossings/sar_adc.toml hold_sampling --corner ss_low_passives``
   * - hold units and driver
     - ff, 1.98 V, 105 C, passives high
     - hold_error
     - 0.9378 LSB
     - schematic
     - ``signoff sim crossings/sar_adc.toml hold_sampling --corner ff_high_passives``
   * - hold units and driver
     - ff, 1.98 V, 105 C, passives high
     - track_settling
     - 0.04496 LSB
     - schematic
     - ``signoff sim crossings/sar_adc.toml hold_sampling --corner ff_high_passives``
   * - hold units and driver
     - ff, 1.98 V, 105 C, passives high
     - hold_settling
     - 0.005598 LSB
     - schematic
     - ``signoff sim crossings/sar_adc.toml hold_sampling --corner ff_high_passives``
   * - hold units and driver
     - ff, 1.98 V, 105 C, passives high
     - hold_short_leakage
     - 0.2788 nA
     - schematic
     - ``signoff sim crossings/sar_adc.toml hold_sampling --corner ff_high_passives``
   * - hold units and driver
     - ff, 1.98 V, 105 C, passives high
     - sampling_order
     - 0.281 ns
     - schematic
     - ``signoff sim crossings/sar_adc.toml hold_sampling --corner ff_high_passives``
   * - hold units and driver
     - ff, 1.98 V, 105 C, passives high
     - tracking_order
     - 0.324 ns
     - schematic
     - ``signoff sim crossings/sar_adc.toml hold_sampling --corner ff_high_passives``
   * - DAC array, drawn
     - ss, 1.62 V, 105 C
     - cp_ratio
     - 0.08613
     - layout
     - ``signoff sim signoff/dac_array.toml array_parasitic --corner ss_cold --at temp=105``
   * - DAC array, drawn
     - ff, 1.62 V, -40 C
     - cp_ratio
     - 0.09992
     - layout
     - ``signoff sim signoff/dac_array.toml array_parasitic --corner ff_hot --at vdd=1.62 --at temp=-40``
   * - DAC array, drawn
     - ss, 1.62 V, -40 C, passives low
     - cp_ratio
     - 0.107
     - layout
     - ``signoff sim crossings/dac_array.toml array_parasitic --corner ss_low_passives``
   * - DAC array, drawn
     - ff, 1.98 V, 105 C, passives high
     - cp_ratio
     - 0.07856
     - layout
     - ``signoff sim crossings/dac_array.toml array_parasitic --corner ff_high_passives``
   * - DAC drivers and switches, shorts, clock gate
     - ss, 1.62 V, 105 C
     - dac_levels
     - 0.5271 LSB
     - schematic
     - ``signoff sim signoff/sar_adc.toml dac_levels --corner ss_cold --at temp=105``
   * - DAC drivers and switches, shorts, clock gate
     - ss, 1.62 V, 105 C
     - dac_gain_error
     - -0.2238 LSB
     - schematic
     - ``signoff sim signoff/sar_adc.toml dac_levels --corner ss_cold --at temp=105``
   * - DAC drivers and switches, shorts, clock gate
     - ff, 1.62 V, -40 C
     - dac_levels
     - 0.6569 LSB
     - schematic
     - ``signoff sim signoff/sar_adc.toml dac_levels --corner ff_hot --at vdd=1.62 --at temp=-40``
   * - DAC drivers and switches, shorts, clock gate
     - ff, 1.62 V, -40 C
     - dac_gain_error
     - -0.2347 LSB
     - schematic
     - ``signoff sim signoff/sar_adc.toml dac_levels --corner ff_hot --at vdd=1.62 --at temp=-40``
   * - DAC drivers and switches, shorts, clock gate
     - ss, 1.62 V, -40 C, passives low
     - dac_levels
     - 0.5319 LSB
     - schematic
     - ``signoff sim crossings/sar_adc.toml dac_levels --corner ss_low_passives``
   * - DAC drivers and switches, shorts, clock gate
     - ss, 1.62 V, -40 C, passives low
     - dac_gain_error
     - -0.1053 LSB
     - schematic
     - ``signoff sim crossings/sar_adc.toml dac_levels --corner ss_low_passives``
   * - DAC drivers and switches, shorts, clock gate
     - ff, 1.98 V, 105 C, passives high
     - dac_levels
     - 0.6201 LSB
     - schematic
     - ``signoff sim crossings/sar_adc.toml dac_levels --corner ff_high_passives``
   * - DAC drivers and switches, shorts, clock gate
     - ff, 1.98 V, 105 C, passives high
     - dac_gain_error
     - -0.09874 LSB
     - schematic
     - ``signoff sim crossings/sar_adc.toml dac_levels --corner ff_high_passives``
