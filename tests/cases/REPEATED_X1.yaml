function: "!(a&b | a&c)"
ports: [A, B, C, Y, VDD, VSS, VNW, VPW]
legs: {n: 0.37, p: 0.56}
