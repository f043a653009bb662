icp = 0.8e-3
kvco = 10e6
divide = 5
rn = 1e3
cnotch = 15.9e-12
r = [1e3, 3e3]
c = [0.7e-9, 2.8e-9]
points = 3
