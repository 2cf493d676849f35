# Offset from a strong comparator tail

With a strong tail (W = 4, L = 0.15) the conducting input devices at the code-252 point ran at about 1 V of overdrive with little gain, so the latch mismatch dominated and the offset sigma was about 15 mV over six seeds. A weak tail (W = 0.5, L = 1) lets the common source rise and keeps the overdrive small, which gave 4.45 mV over 30 seeds. The decision time grew from 1.3 ns to 5.4 ns at typical, inside the 10 ns budget.
