# Cp taken from unsettled levels

Cp/Cu taken from the Vx levels came out at 0.025 because the shares had not settled. It is now taken from the charge balance of the first share, read on one unit top from each group.
