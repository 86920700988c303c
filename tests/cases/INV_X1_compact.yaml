function: "!(a)"
ports: [A, Y, VDD, VSS, VNW, VPW]
legs: {n: 0.37, p: 0.56}
kit: sg13g2_inv_1
arrangement: compact
