# Floating plates at power-up

With the inputs already at their levels while VDD ramped, every pfet switch conducted because its gate line was still near 0 V. The flipped bottoms were charged toward the inputs, and when the hold switches came on they pulled the floating tops and the bare hold nodes to -0.45 V, where they stayed until the first join. The front-end testbenches now raise the inputs after the supply. A part whose inputs are driven before its supply will still see this once at power-up.
