Behavioural model at the corners
================================

The model bench was run at each corner by ``make model-record`` (tools/record_runs.py), which
writes this file, doc/model_levels.csv (the transistor and model test-mode levels) and
model/parameters.toml (the tt run's parameters) from its runs. Every figure comes from the
model, with Cp/Cu and each unit from the extracted array with schematic switches, the
comparator's noise and offsets from its schematic, and the hold path's gain at each decision
from the hold sampling bench on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Row
     - Figure
     - Source
     - Run
   * - tt
     - dnl
     - 0.1675 LSB
     - model, parameters from the netlists in its parameter file
     - ``signoff sim signoff/sar_adc.toml model --corner tt``
   * - tt
     - inl
     - 0.5652 LSB
     - model, parameters from the netlists in its parameter file
     - ``signoff sim signoff/sar_adc.toml model --corner tt``
   * - tt
     - model_agreement
     - 0.1192 LSB
     - model, parameters from the netlists in its parameter file
     - ``signoff sim signoff/sar_adc.toml model --corner tt``
   * - tt
     - enob
     - 7.679 bit
     - model, parameters from the netlists in its parameter file
     - ``signoff sim signoff/sar_adc.toml model --corner tt``
   * - ss_cold
     - dnl
     - 0.1502 LSB
     - model, parameters from the netlists in its parameter file
     - ``signoff sim signoff/sar_adc.toml model --corner ss_cold``
   * - ss_cold
     - inl
     - 0.5594 LSB
     - model, parameters from the netlists in its parameter file
     - ``signoff sim signoff/sar_adc.toml model --corner ss_cold``
   * - ss_cold
     - model_agreement
     - 0.06663 LSB
     - model, parameters from the netlists in its parameter file
     - ``signoff sim signoff/sar_adc.toml model --corner ss_cold``
   * - ss_cold
     - enob
     - 7.709 bit
     - model, parameters from the netlists in its parameter file
     - ``signoff sim signoff/sar_adc.toml model --corner ss_cold``
   * - ff_hot
     - dnl
     - 0.1831 LSB
     - model, parameters from the netlists in its parameter file
     - ``signoff sim signoff/sar_adc.toml model --corner ff_hot``
   * - ff_hot
     - inl
     - 0.6033 LSB
     - model, parameters from the netlists in its parameter file
     - ``signoff sim signoff/sar_adc.toml model --corner ff_hot``
   * - ff_hot
     - model_agreement
     - 0.1962 LSB
     - model, parameters from the netlists in its parameter file
     - ``signoff sim signoff/sar_adc.toml model --corner ff_hot``
   * - ff_hot
     - enob
     - 7.635 bit
     - model, parameters from the netlists in its parameter file
     - ``signoff sim signoff/sar_adc.toml model --corner ff_hot``
