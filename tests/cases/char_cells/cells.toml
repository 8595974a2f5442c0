[BUF_X1]
ports = ["A", "Y", "VDD", "VSS"]
functions = { Y = "A" }

[SKEW_X1]
ports = ["A", "Y", "VDD", "VSS"]
functions = { Y = "A" }

[STUCK_X1]
ports = ["A", "Y", "VDD", "VSS"]
functions = { Y = "A" }

[BROKEN_X1]
ports = ["A", "Y", "VDD", "VSS"]
functions = { Y = "A" }

[PORTS_X1]
ports = ["A", "Y", "VDD", "VSS"]
functions = { Y = "A" }

[NOSUBCKT_X1]
ports = ["A", "Y", "VDD", "VSS"]
functions = { Y = "A" }

[GARBLED_X1]
ports = ["A", "Y", "VDD", "VSS"]
functions = { Y = "A" }

[NOLEF_X1]
ports = ["A", "Y", "VDD", "VSS"]
functions = { Y = "A" }

[NOSIZE_X1]
ports = ["A", "Y", "VDD", "VSS"]
functions = { Y = "A" }

[MISSING_X1]
ports = ["A", "Y", "VDD", "VSS"]
functions = { Y = "A" }

[INV_X1]
ports = ["A", "Y", "VDD", "VSS"]
functions = { Y = "!A" }

[FUNCTION_X1]
ports = ["A", "Y", "VDD", "VSS"]
functions = { Y = "(A^" }
