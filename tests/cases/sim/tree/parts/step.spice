* unit step with a 1 ps edge at 1 ns
v1 in 0 pwl(0 0 1n 0 1.001n 1)
