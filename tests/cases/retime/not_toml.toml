[[corner]]
name = tt
