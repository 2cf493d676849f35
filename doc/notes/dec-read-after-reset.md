# DEC read after reset before any decision

The first falling edge after reset is the one into cycle 13, where a frame's d0 is normally read. The controller read DEC there although the comparator had not fired since reset, and passed the stale value to DEC and to the low bit of CODE, with DONE low. The reset test holds DEC unknown outside each decision, and dec_out and code[0] went unknown after release. The controller now reads DEC only on an edge that ends a cycle with comp_en high, which is every decision edge of a running frame and none before the first d7.
