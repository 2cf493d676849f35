# Bootstrap capacitor uncharged at the start of a bench

Starting the hold bench from a DC point inside tracking left the bootstrap capacitor uncharged, and the first sample settled only to 0.49 LSB. The bench now starts in hold for 200 ns, as a conversion does after reset, and the track error fell to 0.003 LSB.
