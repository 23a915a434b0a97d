Inputs of the noise-estimate tests. sensitivities.txt and sources.txt hold one swing of the buffer output with a
direct sensitivity of 2 ps/fC at 100 and 110 ps and a white density of 1e-20 A^2/Hz, whose estimate the test works
out by hand. The other files are the same inputs garbled, cut short or left with one kick, which must fail.
