# sizes of the second ugs_drv4, chosen by the switch-width search at 2.5 ns before the driver repair, in um

[switch.0]
type = "nmos"
source = "iovss"
w = 24.0
l = 0.6
finger = 12.0

[switch.1]
type = "nmos"
source = "t1"
w = 32.0
l = 0.45
finger = 8.0

[switch.2]
type = "nmos"
source = "t2"
w = 126.0
l = 0.45
finger = 9.0

[switch.3]
type = "pmos"
source = "t3"
w = 100.0
l = 0.4
finger = 10.0

[switch.4]
type = "pmos"
source = "iovdd"
w = 72.0
l = 0.6
finger = 9.0

[driver.0]
stages = [{n = 1.0, p = 2.0, fingers = 1}, {n = 1.0, p = 2.0, fingers = 2}, {n = 1.5, p = 3.0, fingers = 4}]
sense = {n = 1.0, p = 3.0, fingers = 1}

[driver.1]
stages = [{n = 1.0, p = 2.0, fingers = 2}, {n = 1.0, p = 2.0, fingers = 1}, {n = 1.5, p = 3.0, fingers = 4}]
sense = {n = 1.0, p = 3.0, fingers = 1}

[driver.2]
stages = [{n = 1.0, p = 2.0, fingers = 1}, {n = 1.0, p = 2.0, fingers = 3}, {n = 1.5, p = 3.0, fingers = 7}]
sense = {n = 1.0, p = 3.0, fingers = 1}

[driver.3]
stages = [{n = 1.0, p = 2.0, fingers = 2}, {n = 3.0, p = 2.0, fingers = 3}]
sense = {n = 1.0, p = 1.0, fingers = 1}

[driver.4]
stages = [{n = 1.0, p = 2.0, fingers = 3}, {n = 3.0, p = 2.0, fingers = 3}]
sense = {n = 1.0, p = 1.0, fingers = 1}

[logic]
l = 0.45

[gate.arbiter]
n = 2.0
p = 1.5

[gate.intent]
n = 1.0
p = 1.0

[gate.go]
n = 3.0
p = 1.5

[gate.relay]
n = 1.0
p = 3.0
fingers = 1

[step]
period_ns = 2.5
slow_ratio = 1.5
tolerance = 0.1
