samples = 30

[sigma_over_mean
gm1   = 0.012
