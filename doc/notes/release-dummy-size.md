# Bottom-plate release moves the held common mode

A group leaves the hold node when its ground nfet opens. The nfet's source sits at 0 V and so does the bottom plate, so its channel charge is the same for any signal and on both sides: the held difference stays put (hold_drift 0.03 to 0.09 LSB). But every electron left on a floating bottom plate ends up on the remaining units, so the held common mode moves at each release, by the charge over a capacitance that falls to 2 units. With 1 um ground nfets and no dummy it moved -3.7 mV from d7 to d0 at tt (0.53 LSB on held_common_mode, twice the shift); with a half-size dummy (0.5 um) on each bottom, on while the ground nfet is off, it moved +3.1 mV, because at turn-off most of the ground nfet's charge goes to ground and the dummy takes back its full channel. The dummy cannot be narrower than 0.42 um, so the ground nfet grew instead: 2 um against a 0.42 um dummy moves it +0.3 mV at tt and +0.4 to +1.6 mV at ff_hot. The split of the ground nfet's charge follows the edge rate and the corner, so this stays a trim and not a cancellation.
