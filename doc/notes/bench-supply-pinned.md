# Decks that pinned the supply at 1.8 V

The front-end decks began with `.param vdd=1.8 vref=1.5`. signoff writes the corner's parameters ahead of the deck, and ngspice keeps the last definition of a parameter, so the deck's line won and every corner ran at 1.8 V. The ff_hot stress run showed it: the control lines topped out at 1.80 V. Inside the controller wrapper the bridge models took 1.8 V too, so at ss_cold the controls swung to 1.8 V on a 1.62 V macro. No deck sets a supply or reference of its own now, so every corner figure before this change was taken at 1.8 V.
