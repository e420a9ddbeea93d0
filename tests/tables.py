def write(path, names, rows):
    """A table as ngspice's wrdata writes it: a header of vector names, then one row a line."""
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
