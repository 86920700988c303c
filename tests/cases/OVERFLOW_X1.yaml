function: "!(a&b | c&d | e&f)"
ports: [A, B, C, D, E, F, Y, VDD, VSS, VNW, VPW]
legs: {n: 0.37, p: 0.56}
order: [A, C, E, B, D, F]
