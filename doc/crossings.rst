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
     - 1.786 V
     - schematic
     - ``signoff sim signoff/sar_adc.toml sampler_stress --corner ss_cold --at temp=105``
   * - sampler
     - ss, 1.62 V, 105 C
     - track_bus_dip
     - -0.04984 V
     - schematic
     - ``signoff sim signoff/sar_adc.toml sampler_stress --corner ss_cold --at temp=105``
   * - sampler
     - ff, 1.62 V, -40 C
     - sampler_stress
     - 1.806 V
     - schematic
     - ``signoff sim signoff/sar_adc.toml sampler_stress --corner ff_hot --at vdd=1.62 --at temp=-40``
   * - sampler
     - ff, 1.62 V, -40 C
     - track_bus_dip
     - -0.07695 V
     - schematic
     - ``signoff sim signoff/sar_adc.toml sampler_stress --corner ff_hot --at vdd=1.62 --at temp=-40``
   * - sampler
     - ss, 1.62 V, -40 C, passives low
     - sampler_stress
     - 1.749 V
     - schematic
     - ``signoff sim crossings/sar_adc.toml sampler_stress --corner ss_low_passives``
   * - sampler
     - ss, 1.62 V, -40 C, passives low
     - track_bus_dip
     - -0.06336 V
     - schematic
     - ``signoff sim crossings/sar_adc.toml sampler_stress --corner ss_low_passives``
   * - sampler
     - ff, 1.98 V, 105 C, passives high
     - sampler_stress
     - 2.078 V
     - schematic
     - ``signoff sim crossings/sar_adc.toml sampler_stress --corner ff_high_passives``
   * - sampler
     - ff, 1.98 V, 105 C, passives high
     - track_bus_dip
     - -0.08055 V
     - schematic
     - ``signoff sim crossings/sar_adc.toml sampler_stress --corner ff_high_passives``
   * - hold units and driver
     - ss, 1.62 V, 105 C
     - hold_error
     - 0.2682 LSB
     - schematic
     - ``signoff sim signoff/sar_adc.toml hold_sampling --corner ss_cold --at temp=105``
   * - hold units and driver
     - ss, 1.62 V, 105 C
     - hold_drift
     - 0.01311 LSB
     - schematic
     - ``signoff sim signoff/sar_adc.toml hold_sampling --corner ss_cold --at temp=105``
   * - hold units and driver
     - ss, 1.62 V, 105 C
     - held_common_mode
     - 0.1243 LSB
     - schematic
     - ``signoff sim signoff/sar_adc.toml hold_sampling --corner ss_cold --at temp=105``
   * - hold units and driver
     - ss, 1.62 V, 105 C
     - track_settling
     - 0.1033 LSB
     - schematic
     - ``signoff sim signoff/sar_adc.toml hold_sampling --corner ss_cold --at temp=105``
   * - hold units and driver
     - ss, 1.62 V, 105 C
     - hold_settling
     - 0.0001024 LSB
     - schematic
     - ``signoff sim signoff/sar_adc.toml hold_sampling --corner ss_cold --at temp=105``
   * - hold units and driver
     - ss, 1.62 V, 105 C
     - hold_short_leakage
     - 0.1596 nA
     - schematic
     - ``signoff sim signoff/sar_adc.toml hold_sampling --corner ss_cold --at temp=105``
   * - hold units and driver
     - ss, 1.62 V, 105 C
     - sampling_order
     - 0.499 ns
     - schematic
     - ``signoff sim signoff/sar_adc.toml hold_sampling --corner ss_cold --at temp=105``
   * - hold units and driver
     - ss, 1.62 V, 105 C
     - tracking_order
     - 0.657 ns
     - schematic
     - ``signoff sim signoff/sar_adc.toml hold_sampling --corner ss_cold --at temp=105``
   * - hold units and driver
     - ff, 1.62 V, -40 C
     - hold_error
     - 0.1954 LSB
     - schematic
     - ``signoff sim signoff/sar_adc.toml hold_sampling --corner ff_hot --at vdd=1.62 --at temp=-40``
   * - hold units and driver
     - ff, 1.62 V, -40 C
     - hold_drift
     - 0.07069 LSB
     - schematic
     - ``signoff sim signoff/sar_adc.toml hold_sampling --corner ff_hot --at vdd=1.62 --at temp=-40``
   * - hold units and driver
     - ff, 1.62 V, -40 C
     - held_common_mode
     - 0.1002 LSB
     - schematic
     - ``signoff sim signoff/sar_adc.toml hold_sampling --corner ff_hot --at vdd=1.62 --at temp=-40``
   * - hold units and driver
     - ff, 1.62 V, -40 C
     - track_settling
     - 0.006318 LSB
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
     - 0.003169 nA
     - schematic
     - ``signoff sim signoff/sar_adc.toml hold_sampling --corner ff_hot --at vdd=1.62 --at temp=-40``
   * - hold units and driver
     - ff, 1.62 V, -40 C
     - sampling_order
     - 0.391 ns
     - schematic
     - ``signoff sim signoff/sar_adc.toml hold_sampling --corner ff_hot --at vdd=1.62 --at temp=-40``
   * - hold units and driver
     - ff, 1.62 V, -40 C
     - tracking_order
     - 0.505 ns
     - schematic
     - ``signoff sim signoff/sar_adc.toml hold_sampling --corner ff_hot --at vdd=1.62 --at temp=-40``
   * - hold units and driver
     - ss, 1.62 V, -40 C, passives low
     - hold_error
     - 0.1115 LSB
     - schematic
     - ``signoff sim crossings/sar_adc.toml hold_sampling --corner ss_low_passives``
   * - hold units and driver
     - ss, 1.62 V, -40 C, passives low
     - hold_drift
     - 0.05751 LSB
     - schematic
     - ``signoff sim crossings/sar_adc.toml hold_sampling --corner ss_low_passives``
   * - hold units and driver
     - ss, 1.62 V, -40 C, passives low
     - held_common_mode
     - 0.0628 LSB
     - schematic
     - ``signoff sim crossings/sar_adc.toml hold_sampling --corner ss_low_passives``
   * - hold units and driver
     - ss, 1.62 V, -40 C, passives low
     - track_settling
     - 0.01006 LSB
     - schematic
     - ``signoff sim crossings/sar_adc.toml hold_sampling --corner ss_low_passives``
   * - hold units and driver
     - ss, 1.62 V, -40 C, passives low
     - hold_settling
     - 5.12e-05 LSB
     - schematic
     - ``signoff sim crossings/sar_adc.toml hold_sampling --corner ss_low_passives``
   * - hold units and driver
     - ss, 1.62 V, -40 C, passives low
     - hold_short_leakage
     - 0.001468 nA
     - schematic
     - ``signoff sim crossings/sar_adc.toml hold_sampling --corner ss_low_passives``
   * - hold units and driver
     - ss, 1.62 V, -40 C, passives low
     - sampling_order
     - 0.592 ns
     - schematic
     - ``signoff sim crossings/sar_adc.toml hold_sampling --corner ss_low_passives``
   * - hold units and driver
     - ss, 1.62 V, -40 C, passives low
     - tracking_order
     - 0.735 ns
     - schematic
     - ``signoff sim crossings/sar_adc.toml hold_sampling --corner ss_low_passives``
   * - hold units and driver
     - ff, 1.98 V, 105 C, passives high
     - hold_error
     - 0.2507 LSB
     - schematic
     - ``signoff sim crossings/sar_adc.toml hold_sampling --corner ff_high_passives``
   * - hold units and driver
     - ff, 1.98 V, 105 C, passives high
     - hold_drift
     - 0.07175 LSB
     - schematic
     - ``signoff sim crossings/sar_adc.toml hold_sampling --corner ff_high_passives``
   * - hold units and driver
     - ff, 1.98 V, 105 C, passives high
     - held_common_mode
     - 0.1092 LSB
     - schematic
     - ``signoff sim crossings/sar_adc.toml hold_sampling --corner ff_high_passives``
   * - hold units and driver
     - ff, 1.98 V, 105 C, passives high
     - track_settling
     - 0.06258 LSB
     - schematic
     - ``signoff sim crossings/sar_adc.toml hold_sampling --corner ff_high_passives``
   * - hold units and driver
     - ff, 1.98 V, 105 C, passives high
     - hold_settling
     - 0.000512 LSB
     - schematic
     - ``signoff sim crossings/sar_adc.toml hold_sampling --corner ff_high_passives``
   * - hold units and driver
     - ff, 1.98 V, 105 C, passives high
     - hold_short_leakage
     - 0.01609 nA
     - schematic
     - ``signoff sim crossings/sar_adc.toml hold_sampling --corner ff_high_passives``
   * - hold units and driver
     - ff, 1.98 V, 105 C, passives high
     - sampling_order
     - 0.269 ns
     - schematic
     - ``signoff sim crossings/sar_adc.toml hold_sampling --corner ff_high_passives``
   * - hold units and driver
     - ff, 1.98 V, 105 C, passives high
     - tracking_order
     - 0.126 ns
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
     - 0.5191 LSB
     - schematic
     - ``signoff sim signoff/sar_adc.toml dac_levels --corner ss_cold --at temp=105``
   * - DAC drivers and switches, shorts, clock gate
     - ss, 1.62 V, 105 C
     - dac_gain_error
     - -0.2156 LSB
     - schematic
     - ``signoff sim signoff/sar_adc.toml dac_levels --corner ss_cold --at temp=105``
   * - DAC drivers and switches, shorts, clock gate
     - ff, 1.62 V, -40 C
     - dac_levels
     - 0.634 LSB
     - schematic
     - ``signoff sim signoff/sar_adc.toml dac_levels --corner ff_hot --at vdd=1.62 --at temp=-40``
   * - DAC drivers and switches, shorts, clock gate
     - ff, 1.62 V, -40 C
     - dac_gain_error
     - -0.2517 LSB
     - schematic
     - ``signoff sim signoff/sar_adc.toml dac_levels --corner ff_hot --at vdd=1.62 --at temp=-40``
   * - DAC drivers and switches, shorts, clock gate
     - ss, 1.62 V, -40 C, passives low
     - dac_levels
     - 0.5211 LSB
     - schematic
     - ``signoff sim crossings/sar_adc.toml dac_levels --corner ss_low_passives``
   * - DAC drivers and switches, shorts, clock gate
     - ss, 1.62 V, -40 C, passives low
     - dac_gain_error
     - -0.1541 LSB
     - schematic
     - ``signoff sim crossings/sar_adc.toml dac_levels --corner ss_low_passives``
   * - DAC drivers and switches, shorts, clock gate
     - ff, 1.98 V, 105 C, passives high
     - dac_levels
     - 0.6054 LSB
     - schematic
     - ``signoff sim crossings/sar_adc.toml dac_levels --corner ff_high_passives``
   * - DAC drivers and switches, shorts, clock gate
     - ff, 1.98 V, 105 C, passives high
     - dac_gain_error
     - -0.0968 LSB
     - schematic
     - ``signoff sim crossings/sar_adc.toml dac_levels --corner ff_high_passives``
