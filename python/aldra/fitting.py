# ==============================================================================
# fitting.py            Small least-squares fits without numpy
# ==============================================================================

import math


class FitError(ValueError):
    pass


def solve(matrix, vector):
    """Solves a small dense system by Gaussian elimination with pivoting."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise FitError("singular system")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for index in range(column, size + 1):
                rows[row][index] -= factor * rows[column][index]
    result = [0.0] * size
    for row in range(size - 1, -1, -1):
        total = rows[row][size] - sum(rows[row][index] * result[index]
                                      for index in range(row + 1, size))
        result[row] = total / rows[row][row]
    return result


def least_squares(residuals, start, iterations=200, tolerance=1e-12):
    """Levenberg-Marquardt on residuals(parameters) -> list of floats.

    Returns the parameters and the root-mean-square residual.
    """
    parameters = list(start)
    current = residuals(parameters)
    cost = sum(value * value for value in current)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = []
        for index, value in enumerate(parameters):
            step = 1e-6 * max(abs(value), 1.0)
            moved = list(parameters)
            moved[index] = value + step
            jacobian.append([(after - before) / step
                             for after, before in zip(residuals(moved), current)])
        size = len(parameters)
        normal = [[sum(a * b for a, b in zip(jacobian[i], jacobian[j])) for j in range(size)]
                  for i in range(size)]
        gradient = [sum(a * r for a, r in zip(jacobian[i], current)) for i in range(size)]
        improved = False
        while damping < 1e12:
            damped = [[normal[i][j] * (1.0 + damping if i == j else 1.0) for j in range(size)]
                      for i in range(size)]
            try:
                delta = solve(damped, [-value for value in gradient])
            except FitError:
                damping *= 10
                continue
            trial = [value + change for value, change in zip(parameters, delta)]
            trial_residuals = residuals(trial)
            trial_cost = sum(value * value for value in trial_residuals)
            if trial_cost < cost:
                relative = (cost - trial_cost) / max(cost, 1e-300)
                parameters, current, cost = trial, trial_residuals, trial_cost
                damping = max(damping / 10, 1e-12)
                improved = True
                break
            damping *= 10
        if not improved or relative < tolerance:
            break
    return parameters, math.sqrt(cost / max(len(current), 1))
