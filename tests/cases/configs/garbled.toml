kind = "models"
[library
cells = []
