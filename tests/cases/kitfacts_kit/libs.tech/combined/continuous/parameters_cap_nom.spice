* parameters_cap_nom
