# A specification cut off inside its first table.
kind = "analog"

[[corner]]
name = "tt
process = "tt"
