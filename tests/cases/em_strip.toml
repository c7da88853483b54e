# a straight strip over a ground plane, shorted to it at its far end, in air
width = 20.0
height = 10.0
thickness = 2.0
length = 400.0
margin = 100.0
frequency = 1e9
mesh = 3.0
