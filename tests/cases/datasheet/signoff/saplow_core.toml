include = "signoff/saplow_core.limits.toml"
