# sizes of ugs_drv4 for the tests' hand calculations and edits, in um

[switch.0]
type = "nmos"
source = "iovss"
w = 16.0
l = 0.6
finger = 4.0

[switch.1]
type = "nmos"
source = "t1"
w = 30.0
l = 0.45
finger = 5.0

[switch.2]
type = "nmos"
source = "t2"
w = 120.0
l = 0.45
finger = 6.0

[switch.3]
type = "pmos"
source = "t3"
w = 90.0
l = 0.4
finger = 7.5

[switch.4]
type = "pmos"
source = "iovdd"
w = 64.0
l = 0.6
finger = 8.0

[driver.0]
stages = [{n = 0.5, p = 1.0, fingers = 1}, {n = 1.0, p = 2.0, fingers = 1}, {n = 1.5, p = 3.0, fingers = 2}]
sense = {n = 0.5, p = 1.5, fingers = 1}

[driver.1]
stages = [{n = 0.5, p = 1.0, fingers = 1}, {n = 1.0, p = 2.0, fingers = 1}, {n = 1.5, p = 3.0, fingers = 2}]
sense = {n = 0.5, p = 1.5, fingers = 1}

[driver.2]
stages = [{n = 0.5, p = 1.0, fingers = 1}, {n = 1.0, p = 2.0, fingers = 2}, {n = 1.5, p = 3.0, fingers = 4}]
sense = {n = 0.5, p = 1.5, fingers = 1}

[driver.3]
stages = [{n = 1.0, p = 1.5, fingers = 1}, {n = 3.0, p = 2.0, fingers = 5}]
sense = {n = 0.5, p = 1.0, fingers = 1}

[driver.4]
stages = [{n = 1.0, p = 1.5, fingers = 1}, {n = 3.0, p = 2.0, fingers = 4}]
sense = {n = 0.5, p = 1.0, fingers = 1}

[logic]
l = 0.45

[gate.arbiter]
n = 0.5
p = 0.5

[gate.intent]
n = 0.5
p = 0.5

[gate.go]
n = 0.6
p = 0.5

[gate.relay]
n = 0.5
p = 1.0
fingers = 1

[step]
period_ns = 2.5
slow_ratio = 1.5
tolerance = 0.1
