from layout.cell import CellLayout


def build():
    cell = CellLayout("FILL1", sites=1)
    cell.frame()
    return cell
