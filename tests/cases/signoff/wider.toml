include = "signoff/brwire_hd.limits.toml"

[[corner]]
name = "tt_025C_1v80"
lib = ["build/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"]
unlike_kit = "a corner taken out of the kit comparison"

[models]
wider = {slew = {factor = 2, reason = "a class of arcs given twice the bound"}}
differs = {capacitance = "taken at another load"}
