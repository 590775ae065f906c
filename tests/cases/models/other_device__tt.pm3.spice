* Made-up legacy device that no run uses
.subckt other_device d g s b
.ends other_device
