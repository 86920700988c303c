function: "!((a1|a2) & b & c)"
ports: [A1, A2, B, C, Y, VDD, VSS, VNW, VPW]
legs: {n: 0.37, p: 0.56}
order: [B, A1, A2, C]
