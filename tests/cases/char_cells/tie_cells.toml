# Cells without inputs, and entries that the rules for constant outputs refuse

[TIEBROKEN_X1]
ports = ["HI", "LO", "VDD", "VSS"]
functions = { HI = "1", LO = "0" }

[CONSTANT_X1]
ports = ["A", "Y", "VDD", "VSS"]
functions = { Y = "1" }

[CANCELLED_X1]
ports = ["A", "Y", "Z", "VDD", "VSS"]
functions = { Y = "A", Z = "(A*!A)" }

[TIEFOLLOW_X1]
ports = ["HI", "LO", "VDD", "VSS"]
functions = { HI = "!LO", LO = "0" }

[TIESUPPLY_X1]
ports = ["HI", "VDD", "VSS"]
functions = { HI = "VDD" }

[TIEGARBLED_X1]
ports = ["HI", "LO", "VDD", "VSS"]
functions = { HI = "1+", LO = "0" }

[TIENOSUPPLY_X1]
ports = ["HI", "LO", "VDD"]
functions = { HI = "1", LO = "0" }

[TIESTRAY_X1]
ports = ["HI", "VDD", "VSS"]
functions = { HI = "1", LO = "0" }
