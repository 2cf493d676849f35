# Vx trunks and Cp at ff_hot

With both Vx trunks running under the whole port row, array_parasitic gave Cp/Cu = 0.1001 at ff_hot, where the capacitors are low. Each trunk now spans only its own side's ports, which took about 1.3 fF off each and brought ff_hot to 0.097. Moving the trunks further from the array did not help, because the capacitance they lost to the tops and VSS came back as capacitance to the substrate.
