[[spec]
name = "input_noise"
max = 2.0
