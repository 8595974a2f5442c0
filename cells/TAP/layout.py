from layout.cell import CellLayout


def build():
    cell = CellLayout("TAP", sites=2)
    cell.frame(strip=True)
    return cell
