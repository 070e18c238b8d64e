[[corner]]
name = "tt"
process = 
