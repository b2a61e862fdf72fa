[czgen]
corner = "ss
ibias = 2.0e-6
