# Output latch starting at its metastable point

With both inputs high, the NAND latch's operating point had q and q_n both at 0.84 V with 35 uA flowing. The benches set a `.nodeset` on q and q_n. In the converter the controller's reset and the first comparator firing set the latch before it is read.
