# Float row behind an include that does not exist
include = "tests/cases/sc/absent.toml"
name = "lull"
