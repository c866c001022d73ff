.param present_factor=1
