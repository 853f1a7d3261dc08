Command exited with non-zero status 1
0.00 user 0.01 wall
