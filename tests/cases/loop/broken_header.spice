.temp 27
.include missing_models.spice
