# Units left Vx in index order

A share is judged at the decision instant, long before the unit tops have settled to one voltage at ss_cold. The first controller kept and released units in index order, so a released set could hold mostly units that joined from one side of the share and carry the wrong charge. A walk of all 256 codes at ss_cold with the measured gate I-V put 12 codes at 2 LSB from this alone. The controller now keeps a bit per unit that says from which side of the last share it joined, and picks the units kept on Vx and the units taken from storage evenly from both sides, the odd one from the stored side. tests/logic/sar_ctrl_model_tb.sv checks every pick on all 256 codes and all 256 test levels.
