from .project import library_cells


def main(step, argv):
    print(" ".join(library_cells()))
    return 0
