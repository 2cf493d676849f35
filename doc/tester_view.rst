Tester's view of the test mode
==============================

A tester forces a code, ramps the input and reads the transition from the comparator's last
decision. ``make tester-view`` (tools/record_runs.py) runs the whole macro in test mode at tt
for codes 0, 31, 32, 191 and 192, seventeen frames a code with the input an eighth of an LSB
apart across +-1 LSB of the ideal level, and writes this file from its runs. Each figure is the
distance of the transition from Vxp - Vxn read in reset, in LSB, against the review's 0.15 LSB;
the transition is known to +-1/16 LSB. 9.99 means that no single transition was found inside
the window. Every figure is from the netlist named in its row; a miss stays in this record and
in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Code
     - Transition against the level
     - Status from signoff
     - Netlist
     - Run
   * - 0
     - 0.7012 LSB
     - missed on the schematic
     - schematic
     - ``signoff sim records/tester_view.toml tester_view_0 --corner tt``
   * - 31
     - 0.3217 LSB
     - missed on the schematic
     - schematic
     - ``signoff sim records/tester_view.toml tester_view_31 --corner tt``
   * - 32
     - 0.3044 LSB
     - missed on the schematic
     - schematic
     - ``signoff sim records/tester_view.toml tester_view_32 --corner tt``
   * - 191
     - 0.3703 LSB
     - missed on the schematic
     - schematic
     - ``signoff sim records/tester_view.toml tester_view_191 --corner tt``
   * - 192
     - 0.1974 LSB
     - missed on the schematic
     - schematic
     - ``signoff sim records/tester_view.toml tester_view_192 --corner tt``
