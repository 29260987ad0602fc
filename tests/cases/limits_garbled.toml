# Limits file with a broken table header, for the corner reader's tests
kind = "analog"
[[corner
name = "tt"
