# A cell list without any cell
