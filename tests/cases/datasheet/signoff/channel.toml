include = "signoff/channel.limits.toml"

[library]
cells = ["csa",
         "shaper"]   # a list over two lines

[[spec]]
name = "csa_stability"
figure = "csa_loop.pm_deg"
min = 60
unit = "deg"
about = "phase margin of the CSA loop # with a hash in the words"
