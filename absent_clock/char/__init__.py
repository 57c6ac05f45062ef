"""Cell characteriser"""
