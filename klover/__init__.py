def print_figures(values):
    """Print figures as signoff reads them, one 'name = value' a line."""
    for key, value in values.items():
        print(f"{key} = {value:.6g}")
