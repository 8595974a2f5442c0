from layout.cell import CellLayout


def build():
    cell = CellLayout("FILL2", sites=2)
    cell.frame()
    return cell
