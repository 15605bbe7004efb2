"""opal-pump production trim, behavioural model and bench measurements."""
