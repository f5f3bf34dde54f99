# ==============================================================================
# __init__.py    safebody.views package
# ==============================================================================


def write_view(path, text):
    """Write one view's text, made in full before the file is opened."""
    with open(path, "w") as handle:
        handle.write(text)
    return path
