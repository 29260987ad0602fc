# A target file cut off in the middle of a table
name = "scf_bump"
zeros = [-200.0, -800.0
poles = [-400.0, -400.0]
[capacitors
