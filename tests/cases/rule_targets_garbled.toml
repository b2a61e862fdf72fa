# deliberately garbled rule targets: a key without a value
[rule]
corner      = "ss"
conductance =
