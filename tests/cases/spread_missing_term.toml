samples = 30

[sigma_over_mean]
gm1   = 0.012
gm2   = 0.01
g_y   = 0.008
g_neg = 0.015
c_x   = 0.002
c_y   = 0.003
rf    = 0.004

[correlation]
gm1   = [1.00, 0.00, 0.90, 0.00, 0.00, 0.00, 0.00, 0.00]
gm2   = [0.00, 1.00, 0.00, 0.00, 0.00, 0.00, 0.00, 0.00]
g_y   = [0.90, 0.00, 1.00, 0.00, 0.00, 0.00, 0.00, 0.00]
g_neg = [0.00, 0.00, 0.00, 1.00, 0.00, 0.00, 0.00, 0.00]
c_x   = [0.00, 0.00, 0.00, 0.00, 1.00, 0.00, 0.00, 0.00]
c_y   = [0.00, 0.00, 0.00, 0.00, 0.00, 1.00, 0.00, 0.00]
c_z   = [0.00, 0.00, 0.00, 0.00, 0.00, 0.00, 1.00, 0.00]
rf    = [0.00, 0.00, 0.00, 0.00, 0.00, 0.00, 0.00, 1.00]
