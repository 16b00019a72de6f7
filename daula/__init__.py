"""Daula measurement code"""
