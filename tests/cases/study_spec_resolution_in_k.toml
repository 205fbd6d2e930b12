# The resolution row in K, not mK: the study reads mK only, an error.
[[spec]]
name = "resolution"
max = 0.0005
unit = "K"
