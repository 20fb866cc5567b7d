* No bias subcircuit: every bench on it must print no figure.
