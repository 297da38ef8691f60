cell = "rings_fingers"
parts = ["ring", "finger_row"]
exit = 0
expect = ["rings: rings_fingers: ok (1 rings, 0 matched rows)"]
