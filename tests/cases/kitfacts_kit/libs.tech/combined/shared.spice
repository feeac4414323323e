* Shared models for the tests of the kit facts
.lib models
.include continuous/models.spice
.endl models
