"""Studies of the project, run outside CI."""
