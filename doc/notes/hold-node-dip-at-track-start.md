# Hold node kicked below ground at the start of tracking

With the hold groups released by their bottom plates, all 56 join gates open together at the start of tracking, and the tie closes only once their nfets are off. At ff_hot the join nfets' line fell in a fraction of a ns, so their channel charge split evenly between the unit tops and the bare hold node, about 50 fF, and a hold node near 0 V fell to -0.14 V before the tie pulled it to its bus. sampler_stress, which now judges the ties and the comparator's held pair, read 2.135 V (the tie's pfet, VDD to the hold node). The join nfets' line now falls through a 0.42/1 um pull-down, over a few ns, so the charge goes to the tops, which still sit on their grounded units, and the row is back at 2.087 V, set by the direct track gates as before the change. The tie nfets open through long pull-downs as well, which did not move the dip but takes the ties' own channel charge off the bare node when it samples.
